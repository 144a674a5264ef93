* Bioquad common-mode loop gains at trim codes 0 and 15, each loop opened at its load line with the other closed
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

* CODE 0
* ac1 to ac4: X voltage, X current, Y voltage, Y current injection
alter @vix[acmag]=1
ac dec 40 1k 1g
alter @vix[acmag]=0
alter @iix[acmag]=1
ac dec 40 1k 1g
alter @iix[acmag]=0
alter @viy[acmag]=1
ac dec 40 1k 1g
alter @viy[acmag]=0
alter @iiy[acmag]=1
ac dec 40 1k 1g
alter @iiy[acmag]=0

* CODE 15
* ac5 to ac8, the same four
alter vtrim0 = $&supply
alter vtrim1 = $&supply
alter vtrim2 = $&supply
alter vtrim3 = $&supply
alter @vix[acmag]=1
ac dec 40 1k 1g
alter @vix[acmag]=0
alter @iix[acmag]=1
ac dec 40 1k 1g
alter @iix[acmag]=0
alter @viy[acmag]=1
ac dec 40 1k 1g
alter @viy[acmag]=0
alter @iiy[acmag]=1
ac dec 40 1k 1g

* LOOP GAINS
let tv = -ac1.v(ldxo)/ac1.v(ldx)
let ti = ac2.i(vix)/(1-ac2.i(vix))
let tx0 = (tv*ti-1)/(2+tv+ti)
let tv = -ac3.v(ldyo)/ac3.v(ldy)
let ti = ac4.i(viy)/(1-ac4.i(viy))
let ty0 = (tv*ti-1)/(2+tv+ti)
let tv = -ac5.v(ldxo)/ac5.v(ldx)
let ti = ac6.i(vix)/(1-ac6.i(vix))
let tx15 = (tv*ti-1)/(2+tv+ti)
let tv = -ac7.v(ldyo)/ac7.v(ldy)
let ti = ac8.i(viy)/(1-ac8.i(viy))
let ty15 = (tv*ti-1)/(2+tv+ti)

* MARGINS
foreach loop tx0 tx15 ty0 ty15
  let db_{$loop} = db({$loop})
  let deg_{$loop} = 180/pi*cph({$loop})
  meas ac dc_{$loop} find db_{$loop} at=1k
  meas ac ugf_{$loop} when db_{$loop}=0
  meas ac ph_{$loop} find deg_{$loop} when db_{$loop}=0
  let pm_{$loop} = 180 + ph_{$loop}
end
let pm_x_deg = pm_tx0
let tx_dc_db = dc_tx0
if pm_tx15 < pm_tx0
  let pm_x_deg = pm_tx15
  let tx_dc_db = dc_tx15
end
let pm_y_deg = pm_ty0
let ty_dc_db = dc_ty0
if pm_ty15 < pm_ty0
  let pm_y_deg = pm_ty15
  let ty_dc_db = dc_ty15
end
let pm_x0_deg = pm_tx0
let pm_x15_deg = pm_tx15
let pm_y0_deg = pm_ty0
let pm_y15_deg = pm_ty15
let tx0_dc_db = dc_tx0
let tx15_dc_db = dc_tx15
let ty0_dc_db = dc_ty0
let ty15_dc_db = dc_ty15
print pm_x_deg tx_dc_db pm_y_deg ty_dc_db
print pm_x0_deg pm_x15_deg tx0_dc_db tx15_dc_db pm_y0_deg pm_y15_deg ty0_dc_db ty15_dc_db
.endc
.end
