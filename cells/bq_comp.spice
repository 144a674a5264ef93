.subckt bq_comp inp inn vbt test out vdd vss

* INPUT PAIR
xin_p drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion
xin_n drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAIL
* Four U_n slew the load nodes fast enough for a delay near 13 ns, a twentieth of a period at 4 MHz.
xtail_a tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_b tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_c tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n
xtail_d tail vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ U_n

* LOAD
* Short PMOS have a lower threshold, which keeps the pair saturated at 1.62 V
* and -40 C, and little gate area, which keeps the load nodes fast. Cross
* devices 20% over the diodes give 3 to 10 mV of hysteresis.
xdiode_p drain_p drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_n drain_n drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_p drain_p drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18
xcross_n drain_n drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18

* SECOND STAGE
xsource_p stage2 drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of diode_p
xsource_n mirror drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of diode_n
xmirror_in mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
xmirror_out stage2 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT BUFFER
xbuffer_n1 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_p1 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_n2 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one digital input
xbuffer_p2 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off while tmout is low, where l=0.15 leaks 146 nA at ff_hot

* TEST GATING
* With test low the tail is off and every internal node would float. The load
* nodes are pulled to vdd, which shuts the second stage, and stage2 is pulled
* low, so out is low whatever the inputs do.
xtest_n test_b test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtest_p test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p drain_p test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n drain_n test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_stage2 stage2 test_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOAD ESTIMATES
cdrain_p drain_p vss 4f
cdrain_n drain_n vss 4f
cstage2 stage2 vss 3f
cstage3 stage3 vss 2f

.ends bq_comp
