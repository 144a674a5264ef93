.subckt bq_negr p n vbt vpt vdd vss

* CROSS-COUPLED PAIR
* g2 rises against a unit's gm toward weak inversion, because the doublet's stacked lone side
* takes a larger share of its tail there, so a pair of U_n at I_u falls to 1.05 of g2 in the
* 1 MHz range. A pair near 2.5*I_u a side leaves weak inversion sooner in the 4 MHz range. At
* w=7.5, a quarter wider than U_n, it stays in weak inversion a little longer there, which
* lifts the 4 MHz ratio (1.17 at ss_cold) more than the 1 MHz one, and with the tail below the
* ratio stays at 1.17 to 1.23 in both ranges.
xpair_p p n tail vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpair_n n p tail vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* TAIL, 4.8 U_N
* In weak inversion -gm per half circuit is the tail over 2*n*Ut, whatever the pair. Four units
* and a fifth at w=4.8 keep the 1 MHz range under 1.25 of g2 at ff_hot.
xtail_a tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_b tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_c tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_d tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_e tail vbt vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 0.8 U_n

* PMOS LEGS
* 2.4 U_p into each node return half the tail by unit count, so the filter's common-mode loops
* see no extra current in test mode. The stack keeps the unit's geometry for the half unit,
* where a w=3 device gave 5% of the tail too little.
xleg_p1 p vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_p2 p vpt vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 0.9 U_p
xleg_p3 p vpt leg_p vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p, half a unit with leg_p4
xleg_p4 leg_p vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_n1 n vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_n2 n vpt vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 0.9 U_p
xleg_n3 n vpt leg_n vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p, half a unit with leg_n4
xleg_n4 leg_n vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p

* WIRE LOAD ESTIMATE
ctail tail vss 5f

.ends bq_negr
