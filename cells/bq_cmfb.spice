.subckt bq_cmfb inp inn ref ld lowband pd vbn vdd vss rdeg=40 rband=160

* DIFFERENCE PAIRS
* U_n devices, each on its own U_t tail (U_n's W/L at four times the area)
x1 vdd inp s1 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
x2 refd ref s2 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
x3 vdd inn s3 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
x4 refd ref s4 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt3 s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt4 s4 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* DEGENERATION
* rdeg in the 4 MHz range, rdeg + rband in the 1 MHz range (um of res_high_po). The loop's
* crossing is set by 2/R_deg while its second pole, on the load line, follows I_u, so R_deg
* follows the range. rband is two equal segments in series, folded so that X's 170 um fits
* beside its capacitor quad; each segment brings its own head resistance.
xr12 s1 m12 vss sky130_fd_pr__res_high_po w=0.35 l=rdeg
xr12b1 m12 fold12 vss sky130_fd_pr__res_high_po w=0.35 l={rband/2}
xr12b2 fold12 s2 vss sky130_fd_pr__res_high_po w=0.35 l={rband/2}
xr34 s3 m34 vss sky130_fd_pr__res_high_po w=0.35 l=rdeg
xr34b1 m34 fold34 vss sky130_fd_pr__res_high_po w=0.35 l={rband/2}
xr34b2 fold34 s4 vss sky130_fd_pr__res_high_po w=0.35 l={rband/2}
* band switches, on in the 4 MHz range; the sources sit at 0.3 to 0.5 V, so NMOS
xsw12 m12 lowbandb s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw34 m34 lowbandb s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE-SIDE MIRROR
* wide and short, so refd sits high enough for the pair at 1.62 V; the output is half the
* diode, which carries both reference devices
xpr1 refd refd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpr2 refd refd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpr3 refd refd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpr4 refd refd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpm1 nd refd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpm2 nd refd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS TURN
* one diode unit into two, so the load line keeps 2*I_u
xnd1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc1 ld nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc2 ld nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LOAD DIODE
* two U_p at 2*I_u, the same density as every OTA load
xpd1 ld ld vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd2 ld ld vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* POWER-DOWN CLAMP
* holds the load line at vdd, so no load mirrors a decaying current into the filter nodes
xcl ld pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS
* Every PMOS here is l=0.25, because with its gate off a w=1 l=0.15 device leaks about 57 nA at
* ff_hot, which alone would use the power-down budget.
xbp lowbandb lowband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn lowbandb lowband vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bq_cmfb
