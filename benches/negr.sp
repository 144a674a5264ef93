bq_negr conductance with test high and low
.include cells/bq_negr.spice
.include cells/bq_ota.spice

.param iu=3.1u

* SUPPLY
vdd vdd 0 {vdd}

* TEST BIAS LINES
* Ideal I_u into a U_n diode and out of a U_p diode stand in for bq_bias.
ibt vdd vbt {iu}
xbt_diode vbt vbt 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ipt vpt 0 {iu}
xpt_diode vpt vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CELL, TEST HIGH
vp p 0 dc {vcm} ac 0.5
vn n 0 dc {vcm} ac 0.5 180
xon p n vbt vpt vdd 0 bq_negr

* CELL, TEST LOW
vp_off p_off 0 dc {vcm} ac 0.5
vn_off n_off 0 dc {vcm} ac 0.5 180
xoff p_off n_off 0 vdd vdd 0 bq_negr

* G2 REFERENCE
* One transconductor cell, self-connected between nodes a and b as in the core. Its loads are
* off and the sources carry the pair current, so the AC current into b is g2 times va.
ibn vdd vbn {iu}
xbn_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
va a 0 dc {vcm} ac 1
vb b 0 dc {vcm}
xg2 a b a b vdd vdd vbn 0 vdd vdd 0 bq_ota

.control
set num_threads=1
save vp#branch vn#branch vp_off#branch vb#branch

* NET DC CURRENT
op
let idc_na = -(i(vp) + i(vn)) * 1e9
print idc_na

* CONDUCTANCE PER HALF CIRCUIT AT THE OSCILLATION FREQUENCY
* Each node swings 0.5 V against the other, so the current per half circuit
* over 0.5 V is the conductance to the common mode.
ac lin 1 4meg 4meg
let g_negr_us = real(i(vp)) / 0.5 * 1e6
let g_off_us = -real(i(vp_off)) / 0.5 * 1e6
let g2_us = real(i(vb)) * 1e6
let negr_ratio = g_negr_us / g2_us
print g_negr_us g2_us negr_ratio g_off_us
.endc

.end
