bq_bias range step while powered

.param vdd=1.8
.param tramp=1u

.include cells/bq_bias.spice
.include band.spice
.include filter_load.spice

* SUPPLY
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vground vss 0 0

* CONTROLS
* code 8, trim3 high from the ramping supply, test and pd low
rtrim3 vdd trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
rtest vss test 1k
rpd vss pd 1k

* STEPPED COPY
* lowband goes high 6 us after the ramp and low again 7 us later, whatever the range of the run
vlowstep lowsteps 0 pwl(0 0 {tramp+6u} 0 {tramp+6.001u} {vdd} {tramp+13u} {vdd} {tramp+13.001u} 0)
rlowstep lowsteps lowstep 1k
xstep trim0 trim1 trim2 trim3 lowstep test pd vbn_step vbt_step vpt_step ten_step vdd vss bq_bias
xstep_load vbn_step vbt_step vpt_step vdd vss filter_load
vstep_copy step_copy vss 0.6
xstep_copy step_copy vbn_step vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* HIGH-RANGE COPY
* unloaded, lowband held high, for the live state of the 1 MHz range
rlowhigh vdd lowhigh 1k
xhigh trim0 trim1 trim2 trim3 lowhigh test pd vbn_high vbt_high vpt_high ten_high vdd vss bq_bias
vhigh_copy high_copy vss 0.6
xhigh_copy high_copy vbn_high vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* RUN LENGTH
vramp ramp 0 {tramp}

.control
save v(ramp) i(vstep_copy) i(vhigh_copy)

* LIVE STATES
op
let ramp_end = v(ramp)
let live_low = -i(vstep_copy)
let live_high = -i(vhigh_copy)
set ramp_end = "$&ramp_end"
set live_low = "$&live_low"
set live_high = "$&live_high"

* RAMPED START, THEN THE STEPS
let stop = ramp_end + 20u
let step_max = ramp_end/200
if step_max > 20n
  let step_max = 20n
end
tran 1n $&stop 0 $&step_max
let band = 0.02

* Each step is judged against the live state of its range, from the step to the next one.
let t_up = $ramp_end + 6u
let t_down = $ramp_end + 13u
let high = (time ge t_up)*(time lt t_down)
let target = $live_low + ($live_high - $live_low)*high
let step_error = abs(-i(vstep_copy) - target)/target
let since_us = ((time - t_up)*high + (time - t_down)*(time ge t_down))*1e6
let t_up_end = t_down - 10n
meas tran up_error find step_error at=$&t_up_end
let down_error = step_error[length(step_error) - 1]
let level_up = band
if up_error >= band
  let level_up = -1
end
let level_down = band
if down_error >= band
  let level_down = -1
end
meas tran step_up_us find since_us when step_error=$&level_up cross=last from=$&t_up to=$&t_down
meas tran step_down_us find since_us when step_error=$&level_down cross=last from=$&t_down
let band_step_us = (step_up_us + step_down_us + abs(step_up_us - step_down_us))/2
print band_step_us
.endc

.end
