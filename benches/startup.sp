bq_bias start-up from a supply ramp

.param vdd=1.8
.param tramp=1u

.include cells/bq_bias.spice
.include band.spice
.include filter_load.spice

* SUPPLY
* DC value for the live operating point, PWL for the ramp
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vground vss 0 0

* CONTROLS
* code 8, trim3 high from the ramping supply, test and pd low, lowband from the range
rtrim3 vdd trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
rtest vss test 1k
rpd vss pd 1k
vlowband lowbands 0 dc {vdd*lowband} pwl(0 0 {tramp} {vdd*lowband})
rlowband lowbands lowband 1k

xdut trim0 trim1 trim2 trim3 lowband test pd vbn vbt vpt ten vdd vss bq_bias
xload vbn vbt vpt vdd vss filter_load

* REFERENCE COPY
* one U_t on vbn, drain held at 0.6 V near the diode's own Vds
vcopy copy vss 0.6
xcopy copy vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* RUN LENGTH
* the control block reads tramp from this source
vramp ramp 0 {tramp}

.control
save i(vcopy) v(ramp) @m.xdut.xsk.msky130_fd_pr__nfet_01v8[id]

* LIVE STATE
op
let ramp_end = v(ramp)
let live = -i(vcopy)
let bias_ua = live*1e6
let kick_live_pct = 100*@m.xdut.xsk.msky130_fd_pr__nfet_01v8[id]/live
print bias_ua kick_live_pct
set live = "$&live"
set ramp_end = "$&ramp_end"

* RAMPED START
let stop = ramp_end + 20u
let step_max = ramp_end/200
if step_max > 20n
  let step_max = 20n
end
tran 1n $&stop 0 $&step_max
let error = abs(-i(vcopy) - $live)/$live
* Time before the ramp end reads 0, so a copy that settles on the ramp gives 0.
let after_us = (time - $ramp_end)*1e6*(time gt $ramp_end)
let band = 0.02

* A copy that ends outside the band has not settled, so the level is moved to one that the
* error never crosses and the measure fails.
let level = band
if error[length(error) - 1] >= band
  let level = -1
end
meas tran settle_us find after_us when error=$&level cross=last

* KICK ONCE THE CORE RUNS
* The start-up's kick current at the end of the run, against I_u
let kick = @m.xdut.xsk.msky130_fd_pr__nfet_01v8[id]
let kick_pct = 100*kick[length(kick) - 1]/$live
print kick_pct
.endc

.end
