bq_bias branch currents against supply at code 8

.param vdd=1.8

.include cells/bq_bias.spice
.include band.spice
.include filter_load.spice

* SUPPLY
vsupply vdd 0 dc {vdd}
vground vss 0 0

* CONTROLS
* code 8, test and pd low, lowband from the range
rtrim3 vdd trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
rtest vss test 1k
rpd vss pd 1k
vlowband lowbands 0 dc {vdd*lowband}
rlowband lowbands lowband 1k

xdut trim0 trim1 trim2 trim3 lowband test pd vbn vbt vpt ten vdd vss bq_bias
xload vbn vbt vpt vdd vss filter_load

* TAIL COPIES
* one U_t on vbn at a tail's drain voltage, and two with the gate 2 mV either side for gm
vcopy copy vss 0.6
xcopy copy vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
vgup gup vbn 2m
vgdown vbn gdown 2m
vdup dup vss 0.6
vddown ddown vss 0.6
xup dup gup vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdown ddown gdown vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
* Device probes need the schematic: run with --schematic.
save i(vcopy) i(vdup) i(vddown) v(vdd) v(xdut.ngate) v(xdut.pgate) v(xdut.m2d) v(xdut.rtop) v(vbn)
save @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[gm]
save @m.xdut.xp1a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xp2a.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xp1a.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xpn1.msky130_fd_pr__pfet_01v8[id]
dc vsupply 1.62 1.98 0.36

* BRANCH CURRENTS AT 1.62 AND 1.98 V
let m1 = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[id]
let m2 = @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[id]
let p1 = abs(@m.xdut.xp1a.msky130_fd_pr__pfet_01v8[id])
let p2 = abs(@m.xdut.xp2a.msky130_fd_pr__pfet_01v8[id])
let leg = abs(@m.xdut.xpn1.msky130_fd_pr__pfet_01v8[id])
let tail = -i(vcopy)
let gmu = i(vddown) - i(vdup)
let span = 0.36

* PERCENT PER VOLT
* m2_pct_v is the core current; the ratios after it are the change that each branch adds to
* the one that feeds it. The intrinsic terms are gds*dVds/I of one device alone.
let m2_pct_v = 100*(m2[1]/m2[0] - 1)/span
let p1_ratio_pct_v = 100*((p1[1]/p2[1])/(p1[0]/p2[0]) - 1)/span
let m1_ratio_pct_v = 100*((m1[1]/m2[1])/(m1[0]/m2[0]) - 1)/span
let leg_ratio_pct_v = 100*((leg[1]/p2[1])/(leg[0]/p2[0]) - 1)/span
let tail_ratio_pct_v = 100*((tail[1]/leg[1])/(tail[0]/leg[0]) - 1)/span
let tail_pct_v = 100*(tail[1]/tail[0] - 1)/span
let gmu_pct_v = 100*(gmu[1]/gmu[0] - 1)/span
let vds_m2 = v(xdut.m2d) - v(xdut.rtop)
let vds_cas = v(xdut.pgate) - v(xdut.m2d)
let vds_p1 = v(vdd) - v(xdut.ngate)
let vds_leg = v(vdd) - v(vbn)
let m2_intrinsic_pct_v = 100*@m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[gds][0]*(vds_m2[1] - vds_m2[0])/m2[0]/span
let p1_intrinsic_pct_v = 100*@m.xdut.xp1a.msky130_fd_pr__pfet_01v8[gds][0]*(vds_p1[1] - vds_p1[0])/p1[0]/span
let vds_m2_low = vds_m2[0]
let vds_cas_low = vds_cas[0]
let vds_p1_low = vds_p1[0]
let vds_leg_low = vds_leg[0]
let iu_ua = tail[0]*1e6
print iu_ua m2_pct_v p1_ratio_pct_v m1_ratio_pct_v leg_ratio_pct_v tail_ratio_pct_v tail_pct_v gmu_pct_v
print m2_intrinsic_pct_v p1_intrinsic_pct_v vds_m2_low vds_cas_low vds_p1_low vds_leg_low
.endc

.end
