.subckt bq_negr p n vbt vpt vdd vss

* CROSS-COUPLED PAIR
* g2 rises against a unit's gm toward weak inversion, because the doublet's stacked lone side
* takes a larger share of its tail there, so a pair of U_n at I_u falls to 1.05 of g2 in the
* 1 MHz range. One U_n a side at 2.5*I_u leaves weak inversion sooner in the 4 MHz range, and
* with the tail below the ratio stays at 1.14 to 1.25 in both ranges.
xpair_p p n tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n at 2.5*I_u
xpair_n n p tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n at 2.5*I_u

* TAIL, 5 U_N
* In weak inversion -gm per half circuit is the tail over 2*n*Ut, whatever the pair, and five
* units put it near 1.2 of g2 at every corner of the 1 MHz range.
xtail_a tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_b tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_c tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_d tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_e tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n

* PMOS LEGS
* Two U_p and a stack of two U_p into each node return half the tail by unit count, so the
* filter's common-mode loops see no extra current in test mode. The stack keeps the unit's
* geometry for the half unit, where a w=3 device gave 5% of the tail too little.
xleg_p1 p vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_p2 p vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_p3 p vpt leg_p vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p, half a unit with leg_p4
xleg_p4 leg_p vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_n1 n vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_n2 n vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_n3 n vpt leg_n vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p, half a unit with leg_n4
xleg_n4 leg_n vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p

* WIRE LOAD ESTIMATE
ctail tail vss 5f

.ends bq_negr
