.param code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLY RETURN AND REFERENCE
vss vss 0 0
vcm vcm 0 dc {vcm}

* INPUT, 1 KOHM PER SIDE
rsp sp inp 1k
rsn sn inn 1k

* PIN DRIVERS THROUGH 1 KOHM
vtrim0 trim0s 0 dc {vdd*bit0}
vtrim1 trim1s 0 dc {vdd*bit1}
vtrim2 trim2s 0 dc {vdd*bit2}
vtrim3 trim3s 0 dc {vdd*bit3}
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
rtrim3 trim3s trim3 1k
rtest tests test 1k
rpd pds pd 1k
vlowband lowbands 0 dc {vdd*lowband}
rlowband lowbands lowband 1k

xdut inp inn outp outn vcm trim0 trim1 trim2 trim3 lowband test pd tmout vdd vss bioquad

* ADC LOAD
xadcp outp vcm track vdd vss adc_sample
xadcn outn vcm track vdd vss adc_sample

* COUNTER INPUT
xmon tmout_b tmout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmop tmout_b tmout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
ctmout tmout vss 10f
ctmout_b tmout_b vss 5f
