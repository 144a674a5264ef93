* Bioquad common-mode loop margins at each of the 16 trim codes
.include ../cells/bq_ota.spice
.include ../cells/bq_cmfb.spice
.include ../cells/bq_bias.spice
.include ../cells/bq_negr.spice
.include ../cells/bq_comp.spice
.include ../cells/bq_core.spice
.include ../cells/bioquad_loops.spice
.include ../cells/bioquad.spice
.include adc.spice
.include band.spice
.include loops.spice

.control
save v(ldx) v(ldxo) v(ldy) v(ldyo) i(vix) i(viy)

set least_x = 180
set least_y = 180

* CODES 0 TO 15
foreach bit3 0 1
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
  let level = $bit0*supply
  alter vtrim0 = $&level
  let level = $bit1*supply
  alter vtrim1 = $&level
  let level = $bit2*supply
  alter vtrim2 = $&level
  let level = $bit3*supply
  alter vtrim3 = $&level

  * X loop
  alter @vix[acmag]=1
  ac dec 40 1k 1g
  alter @vix[acmag]=0
  let tv = -v(ldxo)/v(ldx)
  set voltage = $curplot
  alter @iix[acmag]=1
  ac dec 40 1k 1g
  alter @iix[acmag]=0
  let ti = i(vix)/(1-i(vix))
  let tx = ({$voltage}.tv*ti-1)/(2+{$voltage}.tv+ti)
  let tx_db = db(tx)
  let tx_deg = 180/pi*cph(tx)
  meas ac tx_dc_db find tx_db at=1k
  meas ac ugf_x when tx_db=0
  meas ac phase_x find tx_deg when tx_db=0
  let pm_x_deg = 180 + phase_x
  echo "bits $bit3$bit2$bit1$bit0 X: pm_x_deg $&pm_x_deg tx_dc_db $&tx_dc_db ugf_x $&ugf_x"
  if pm_x_deg < $least_x
    set least_x = "$&pm_x_deg"
  end

  * Y loop
  alter @viy[acmag]=1
  ac dec 40 1k 1g
  alter @viy[acmag]=0
  let tv = -v(ldyo)/v(ldy)
  set voltage = $curplot
  alter @iiy[acmag]=1
  ac dec 40 1k 1g
  alter @iiy[acmag]=0
  let ti = i(viy)/(1-i(viy))
  let ty = ({$voltage}.tv*ti-1)/(2+{$voltage}.tv+ti)
  let ty_db = db(ty)
  let ty_deg = 180/pi*cph(ty)
  meas ac ty_dc_db find ty_db at=1k
  meas ac ugf_y when ty_db=0
  meas ac phase_y find ty_deg when ty_db=0
  let pm_y_deg = 180 + phase_y
  echo "bits $bit3$bit2$bit1$bit0 Y: pm_y_deg $&pm_y_deg ty_dc_db $&ty_dc_db ugf_y $&ugf_y"
  if pm_y_deg < $least_y
    set least_y = "$&pm_y_deg"
  end
end
end
end

let least_x_deg = $least_x
let least_y_deg = $least_y
print least_x_deg least_y_deg
end
.endc
.end
