* bq_comp hysteresis, delay, toggling and test-low output at one trim code, biased from bq_bias
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

.include band.spice

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* TEST, THROUGH 1 KOHM
vtest test_drive 0 pwl(0 0 1u 0 1.01u {vdd})
rtest test_drive test 1k

* BIAS
* bq_bias at the code, its test pin on the same line as the comparator's
vtrim0 trim0s 0 dc {vdd*bit0}
vtrim1 trim1s 0 dc {vdd*bit1}
vtrim2 trim2s 0 dc {vdd*bit2}
vtrim3 trim3s 0 dc {vdd*bit3}
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
rtrim3 trim3s trim3 1k
vlowband lowbands 0 dc {vdd*lowband}
rlowband lowbands lowband 1k
rpd vss pd 1k
xbias trim0 trim1 trim2 trim3 lowband test pd vbn vbt vpt ten vdd vss bq_bias

* INPUT, 1 KOHM PER SIDE
* Differential wave: sweep with test low, slow triangle, +-20 mV steps, then
* a sine at f_c of 50 mV peak (25 mV per side) from 9.5 us.
vwave wave 0 pwl(0 -100m 0.5u 100m 1u -30m 2u -30m 4u 30m 6u -30m 6.5u -20m
+ 7u -20m 7.001u 20m 8u 20m 8.001u -20m 9u -20m 9.2u 0)
vsine sine 0 sin(0 50m {band_mhz*1meg} 9.5u)
vcommon common 0 {vcm}
binp sp 0 v = v(common) + 0.5 * (v(wave) + v(sine))
binn sn 0 v = v(common) - 0.5 * (v(wave) + v(sine))
rsp sp inp 1k
rsn sn inn 1k
xdut inp inn vbt test out vdd vss bq_comp

* DIGITAL LOAD
cload out 0 10f
xload_n load out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_p load out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
