* Bioquad common-mode loop gains, each loop opened at its load line with the other closed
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

.param code=8 testlevel=0 vicm={vcm}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLIES AND PINS
vdd vdd 0 dc {vdd}
vss vss 0 0
vcm vcm 0 dc {vcm}
vsp sp 0 dc {vicm}
vsn sn 0 dc {vicm}
rsp sp inp 1k
rsn sn inn 1k
vtrim0 trim0s 0 dc {vdd*bit0}
vtrim1 trim1s 0 dc {vdd*bit1}
vtrim2 trim2s 0 dc {vdd*bit2}
vtrim3 trim3s 0 dc {vdd*bit3}
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
rtrim3 trim3s trim3 1k
vtest tests 0 dc {vdd*testlevel}
rtest tests test 1k
vlowband lowbands 0 dc {vdd*lowband}
rlowband lowbands lowband 1k

* TOP LEVEL WITH THE LOOPS BROUGHT OUT
xdut inp inn outp outn vcm trim0 trim1 trim2 trim3 lowband test tmout ldxo ldx ldyo ldy vdd vss bioquad_loops
ctmout tmout vss 10f
vtrack track 0 dc {vdd}
xadcp outp vcm track vdd vss adc_sample
xadcn outn vcm track vdd vss adc_sample

* LOOP PROBES
* Voltage and current injection at each break (Middlebrook's double injection), combined below
vix ldx ldxo dc 0 ac 0
iix 0 ldx dc 0 ac 0
viy ldy ldyo dc 0 ac 0
iiy 0 ldy dc 0 ac 0

.control
save v(ldx) v(ldxo) v(ldy) v(ldyo) i(vix) i(viy)

* X LOOP
alter @vix[acmag]=1
ac dec 40 1k 1g
alter @vix[acmag]=0
alter @iix[acmag]=1
ac dec 40 1k 1g
alter @iix[acmag]=0
let tv = -ac1.v(ldxo)/ac1.v(ldx)
let ti = i(vix)/(1-i(vix))
let tx = (tv*ti-1)/(2+tv+ti)
let tx_db = db(tx)
let tx_deg = 180/pi*cph(tx)
meas ac tx_dc_db find tx_db at=1k
meas ac ugf_x when tx_db=0
meas ac phase_x find tx_deg when tx_db=0
let pm_x_deg = 180 + phase_x
let ugf_x_mhz = ugf_x/1e6
print pm_x_deg ugf_x_mhz tx_dc_db

* Y LOOP
alter @viy[acmag]=1
ac dec 40 1k 1g
alter @viy[acmag]=0
alter @iiy[acmag]=1
ac dec 40 1k 1g
let tv = -ac3.v(ldyo)/ac3.v(ldy)
let ti = i(viy)/(1-i(viy))
let ty = (tv*ti-1)/(2+tv+ti)
let ty_db = db(ty)
let ty_deg = 180/pi*cph(ty)
meas ac ty_dc_db find ty_db at=1k
meas ac ugf_y when ty_db=0
meas ac phase_y find ty_deg when ty_db=0
let pm_y_deg = 180 + phase_y
let ugf_y_mhz = ugf_y/1e6
print pm_y_deg ugf_y_mhz ty_dc_db
.endc
.end
