bq_comp hysteresis, delay, toggling and test-low output
.include cells/bq_comp.spice

.param iu=3.1u

* SUPPLY
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* TEST, THROUGH 1 KOHM
vtest test_drive 0 pwl(0 0 1u 0 1.01u {vdd})
rtest test_drive test 1k

* VBT
* Ideal I_u into a U_n diode stands in for bq_bias. The switch grounds vbt
* while test is low, as the bias block does.
ibt vdd vbt {iu}
xbt_diode vbt vbt 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
sbt vbt 0 0 test_drive bias_off
.model bias_off sw vt=-0.5 vh=0.1 ron=10 roff=1e12

* INPUT
* Differential wave: sweep with test low, slow triangle, +-20 mV steps, then
* a 4 MHz sine of 50 mV peak (25 mV per side) from 9.5 us.
vwave wave 0 pwl(0 -100m 0.5u 100m 1u -30m 2u -30m 4u 30m 6u -30m 6.5u -20m
+ 7u -20m 7.001u 20m 8u 20m 8.001u -20m 9u -20m 9.2u 0)
vsine sine 0 sin(0 50m 4meg 9.5u)
vcommon common 0 {vcm}
binp inp 0 v = v(common) + 0.5 * (v(wave) + v(sine))
binn inn 0 v = v(common) - 0.5 * (v(wave) + v(sine))
xdut inp inn vbt test out vdd 0 bq_comp

* DIGITAL LOAD
cload out 0 10f
xload_n load out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_p load out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save out wave half
tran 0.5n 14.6u 0 0.5n

* TEST LOW
let off_window = (time gt 0.1u) * (time lt 1u)
let out_off_mv = vecmax(v(out) * off_window) * 1000

* HYSTERESIS
meas tran trip_rise find v(wave) when v(out)=v(half) rise=1 from=2u to=4u
meas tran trip_fall find v(wave) when v(out)=v(half) fall=1 from=4u to=6u
let hyst_mv = (trip_rise - trip_fall) * 1000

* DELAY
meas tran step_up when v(wave)=0 rise=1 from=6.9u
meas tran out_up when v(out)=v(half) rise=1 from=6.9u
meas tran step_down when v(wave)=0 fall=1 from=7.9u
meas tran out_down when v(out)=v(half) fall=1 from=7.9u
let delay_rise = out_up - step_up
let delay_fall = out_down - step_down
* larger of the two edges
let delay_ns = (delay_rise + delay_fall + abs(delay_rise - delay_fall)) / 2 * 1e9

* TOGGLES
* Rising edges of out between 9.5 and 14.5 us, taken as low-to-high steps of
* the thresholded output inside the window.
let high = v(out) gt v(half)
let count = length(high)
let edges = high[1,count-1] - high[0,count-2]
let inside = (time[1,count-1] gt 9.5u) * (time[1,count-1] lt 14.5u)
let rising = (edges gt 0.5) * inside
let toggles = mean(rising) * length(rising)

print hyst_mv delay_ns toggles out_off_mv
.endc

.end
