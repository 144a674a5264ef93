bq_bias operating point at codes 0, 8 and 15

.param vdd=1.8

.include cells/bq_bias.spice
.include band.spice

* SUPPLY
* ramped from 0, so every copy reaches its state through its own start-up
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vsense vdd vdd8 0 $ supply current of the code 8 copy

* RANGE, EVERY COPY
vlowband lowbands 0 pwl(0 0 1u {vdd*lowband})
rlowband lowbands lowband 1k

* POWER-DOWN LOW, EVERY COPY
rpd vss pd 1k

* CODE 0, TEST LOW
rc0t3 vss c0t3 1k
rc0t2 vss c0t2 1k
rc0t1 vss c0t1 1k
rc0t0 vss c0t0 1k
rc0test vss c0test 1k
xb0 c0t0 c0t1 c0t2 c0t3 lowband c0test pd vbn0 vbt0 vpt0 ten0 vdd vss bq_bias

* CODE 8, TEST LOW
rc8t3 vdd c8t3 1k
rc8t2 vss c8t2 1k
rc8t1 vss c8t1 1k
rc8t0 vss c8t0 1k
rc8test vss c8test 1k
xb8 c8t0 c8t1 c8t2 c8t3 lowband c8test pd vbn8 vbt8 vpt8 ten8 vdd8 vss bq_bias

* CODE 15, TEST LOW
rc15t3 vdd c15t3 1k
rc15t2 vdd c15t2 1k
rc15t1 vdd c15t1 1k
rc15t0 vdd c15t0 1k
rc15test vss c15test 1k
xb15 c15t0 c15t1 c15t2 c15t3 lowband c15test pd vbn15 vbt15 vpt15 ten15 vdd vss bq_bias

* CODE 8, TEST HIGH
rhit3 vdd hit3 1k
rhit2 vss hit2 1k
rhit1 vss hit1 1k
rhit0 vss hit0 1k
rhitest vdd hitest 1k
xbt hit0 hit1 hit2 hit3 lowband hitest pd vbnt vbtt vptt tent vdd vss bq_bias

* UNIT COPIES
* On each vbn one U_t, the tail unit, at the line and two for gm with the gate 2 mV either
* side, drains at 0.6 V.
vd0 d0 vss 0.6
xu0 d0 vbn0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
vg0up g0up vbn0 2m
vg0down vbn0 g0down 2m
vd0up d0up vss 0.6
vd0down d0down vss 0.6
xu0up d0up g0up vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xu0down d0down g0down vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

vd8 d8 vss 0.6
xu8 d8 vbn8 vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
vg8up g8up vbn8 2m
vg8down vbn8 g8down 2m
vd8up d8up vss 0.6
vd8down d8down vss 0.6
xu8up d8up g8up vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xu8down d8down g8down vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

vd15 d15 vss 0.6
xu15 d15 vbn15 vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
vg15up g15up vbn15 2m
vg15down vbn15 g15down 2m
vd15up d15up vss 0.6
vd15down d15down vss 0.6
xu15up d15up g15up vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xu15down d15down g15down vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TEST LINE COPIES
* a U_n on vbt and a U_p on vpt, drains at 1.0 V
vdbt dbt vss 1.0
vdpt dpt vss 1.0
xubt dbt vbtt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xupt dpt vptt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save i(vd0) i(vd8) i(vd15) i(vd8up) i(vd8down) i(vd0up) i(vd0down) i(vd15up) i(vd15down) i(vdbt) i(vdpt) i(vsense) v(vdd) v(vbt8) v(vpt8) v(xb15.rtop) v(xb15.tap3) v(xb15.rmid) v(xb15.btap3) @m.xb8.xsk.msky130_fd_pr__nfet_01v8[id]
tran 10n 30u 0 20n

* SETTLED VALUES
meas tran i0 avg i(vd0) from=25u to=30u
meas tran i8 avg i(vd8) from=25u to=30u
meas tran i15 avg i(vd15) from=25u to=30u
meas tran i8up avg i(vd8up) from=25u to=30u
meas tran i8down avg i(vd8down) from=25u to=30u
meas tran i0up avg i(vd0up) from=25u to=30u
meas tran i0down avg i(vd0down) from=25u to=30u
meas tran i15up avg i(vd15up) from=25u to=30u
meas tran i15down avg i(vd15down) from=25u to=30u
meas tran ibt avg i(vdbt) from=25u to=30u
meas tran ipt avg i(vdpt) from=25u to=30u
meas tran isupply avg i(vsense) from=25u to=30u
meas tran vbt_low avg v(vbt8) from=25u to=30u
meas tran vpt_low avg v(vpt8) from=25u to=30u
meas tran vdd_end avg v(vdd) from=25u to=30u
meas tran vrtop avg v(xb15.rtop) from=25u to=30u
meas tran vtap3 avg v(xb15.tap3) from=25u to=30u
meas tran vrmid avg v(xb15.rmid) from=25u to=30u
meas tran vbtap3 avg v(xb15.btap3) from=25u to=30u
meas tran ikick avg @m.xb8.xsk.msky130_fd_pr__nfet_01v8[id] from=25u to=30u

* FIGURES
let iu_code0_ua = -i0*1e6
let iu_code8_ua = -i8*1e6
let iu_code15_ua = -i15*1e6
let trim_span = i15/i0
let gm_u_us = (i8down - i8up)/4m*1e6
let gm_span = (i15down - i15up)/(i0down - i0up)
* At code 15 every trim switch is on, so tap3 sits at I*Ron above rmid and rtop at I*R_min above
* tap3. In the 1 MHz range R_B's own switches add btap3 over R_B's R_min, and in the 4 MHz range
* rmid is the band switch's drop.
if lowband = 0
  let ron_pct = 100*(vtap3 - vrmid)/(vrtop - vtap3)
  let band_ron_pct = 100*vrmid/(vrtop - vtap3)
  print band_ron_pct
else
  let ron_pct = 100*(vtap3 - vrmid + vbtap3)/(vrtop - vtap3 + vrmid - vbtap3)
end
* kick current of the start-up at code 8, against I_u
let kick_pct = -100*ikick/i8
* Rounded to 1 uV, because below that the figures are solver noise and can change sign.
let vbt_off_mv = floor(vbt_low*1e6 + 0.5)/1e3
let vpt_off_mv = floor((vdd_end - vpt_low)*1e6 + 0.5)/1e3
let supply_ua = isupply*1e6
let vbt_on_ua = -ibt*1e6
let vpt_on_ua = ipt*1e6
print iu_code0_ua iu_code8_ua iu_code15_ua trim_span gm_u_us gm_span ron_pct kick_pct
print vbt_off_mv vpt_off_mv supply_ua vbt_on_ua vpt_on_ua
.endc

.end
