.subckt bq_negr p n vbt vpt vdd vss

* CROSS-COUPLED PAIR
* Short, at 2*I_u a device and gm/Id near 19, which puts -gm per half circuit about
* 22% over g2 and lets the pair clip the oscillation at a few tens of mV.
xpair_p p n tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_n n p tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAIL, 4 U_N
xtail_a tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_b tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_c tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_d tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n

* PMOS LEGS
* Two U_p into each node return exactly half the tail, so the filter's
* common-mode loops see no extra current in test mode.
xleg_p1 p vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_p2 p vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_n1 n vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_n2 n vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p

* WIRE LOAD ESTIMATE
ctail tail vss 5f

.ends bq_negr
