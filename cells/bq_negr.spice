.subckt bq_negr p n vbt vpt vdd vss

* CROSS-COUPLED PAIR
* Wide and short for gm/Id near 21 at I_u, which puts -gm per half circuit
* about 17% over g2 and lets the pair clip the oscillation at a few tens of mV.
xpair_p p n tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpair_n n p tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TAIL
xtail_a tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_b tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n

* PMOS LEGS
* One U_p into each node returns exactly half the tail, so the filter's
* common-mode loops see no extra current in test mode.
xleg_p p vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p
xleg_n n vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_p

* WIRE LOAD ESTIMATE
ctail tail vss 5f

.ends bq_negr
