* R_B unit: three trim-resistor units and an n+ diffusion resistor of four units' value in series,
* the twin of two R_A units at R_B/R_A = 3.5
* The diffusion (TC about 0.14%/K against 0.02%/K for the poly unit with its heads) lowers R_B
* at cold, because in the 1 MHz range the cells' gm falls about 4.5% from 27 to -40 C at a fixed
* code while a unit of the reference holds.
.subckt bq_rstack a b vss
xr1 a m1 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xr2 m1 m2 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xr3 m2 m3 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xr4 m3 b vss sky130_fd_pr__res_generic_nd w=2 l=17.2
.ends bq_rstack

.subckt bq_bias trim0 trim1 trim2 trim3 lowband test pd vbn vbt vpt ten vdd vss
*.PININFO trim0:I trim1:I trim2:I trim3:I lowband:I test:I pd:I vbn:O vbt:O vpt:O ten:O vdd:B vss:B

* CONSTANT-GM CORE
* M1, three U_n at 3*I_u, the current density of every OTA pair device
xm1a ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1b ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1c ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* M2, 48 U_n, K = 16
* K = 16 puts about 100 mV across R at tt, so the offset between M1 and M2 moves I_u by
* only about 1% (one sigma).
* M2's drain is held by its cascode, because on the PMOS diode its Vds followed vdd and its
* DIBL moved I_u by 8 to 10% per volt.
xm2_1 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_2 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_3 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_4 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_5 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_6 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_7 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_8 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_9 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_10 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_11 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_12 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_13 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_14 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_15 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_16 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_17 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_18 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_19 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_20 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_21 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_22 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_23 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_24 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_25 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_26 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_27 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_28 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_29 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_30 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_31 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_32 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_33 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_34 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_35 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_36 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_37 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_38 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_39 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_40 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_41 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_42 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_43 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_44 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_45 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_46 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_47 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_48 m2d ngate rtop vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* M2 CASCODE
* sixteen U_n at 3*I_u, sized with vcas so that M2 keeps 0.12 to 0.17 V and the cascode
* 0.15 to 0.21 V of Vds at 1.62 V in the 4 MHz range (0.06 to 0.09 V and 0.30 to 0.44 V in the
* 1 MHz range)
xmc_1 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_2 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_3 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_4 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_5 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_6 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_7 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_8 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_9 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_10 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_11 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_12 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_13 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_14 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_15 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc_16 pgate vcas m2d vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode gate, one U_pm leg into a narrow diode, about 0.84 V at tt
xpc vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmb vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror, three U_pm a side
* U_pm is w=12 l=4. At l=6 the legs' current rose 0.8 to 2.1% per volt of Vds against the
* diode's (the 1 MHz range the worst), and at l=4 it rises 0.6 to 0.8%. The width keeps 48 um2
* of gate for matching (36 um2 at w=6 l=6) and lowers Vsg, which leaves room under pgate for
* M2's cascode at 1.62 V.
xp1a ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1b ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1c ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2a pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2c pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* START-UP
* pull-up, four in series, 0.2 to 0.6 uA
* Each is l=7.5 because the w=0.42 bin above l=8 has a negative Pclm at ss.
* The gates sit on pd, low while the IP runs, so that power-down stops the chain itself. A clamp
* on the kick node alone would leave 0.2 to 0.6 uA flowing through it.
xsu1 pullup1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 pullup2 pd pullup1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu3 pullup3 pd pullup2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu4 kick pd pullup3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense, four U_n
* In the 1 MHz range at ff_cold I_u falls to about 0.5 uA while the pull-up gives up to 0.6 uA,
* so one unit would never release the kick. Four carry at least 2.5 times the pull-up.
xss1 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xss2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xss3 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xss4 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The kick sinks from pgate to vss. A kick from pgate into ngate holds the two gates
* together and stalls the core near 0.1 uA at ss_cold.
xsk pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM RESISTOR R_A
* R_A = R_min + (15 - code)*dR with R_min = 29 units and dR = 2 units, so dR = 0.069*R_min
* and R_A at code 0 is 2.03*R_min. The unit is w=2.85 l=0.99, about 270 ohm at tt, because
* the contact head of a narrow unit is already larger than dR.
* R_min, 29 units
xrf_1 rtop f_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_2 f_1 f_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_3 f_2 f_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_4 f_3 f_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_5 f_4 f_5 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_6 f_5 f_6 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_7 f_6 f_7 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_8 f_7 f_8 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_9 f_8 f_9 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_10 f_9 f_10 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_11 f_10 f_11 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_12 f_11 f_12 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_13 f_12 f_13 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_14 f_13 f_14 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_15 f_14 f_15 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_16 f_15 f_16 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_17 f_16 f_17 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_18 f_17 f_18 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_19 f_18 f_19 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_20 f_19 f_20 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_21 f_20 f_21 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_22 f_21 f_22 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_23 f_22 f_23 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_24 f_23 f_24 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_25 f_24 f_25 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_26 f_25 f_26 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_27 f_26 f_27 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_28 f_27 f_28 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrf_29 f_28 tap3 vss sky130_fd_pr__res_high_po w=2.85 l=0.99

* bit 3, 16 units
xrb3_1 tap3 b3_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_2 b3_1 b3_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_3 b3_2 b3_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_4 b3_3 b3_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_5 b3_4 b3_5 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_6 b3_5 b3_6 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_7 b3_6 b3_7 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_8 b3_7 b3_8 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_9 b3_8 b3_9 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_10 b3_9 b3_10 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_11 b3_10 b3_11 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_12 b3_11 b3_12 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_13 b3_12 b3_13 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_14 b3_13 b3_14 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_15 b3_14 b3_15 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb3_16 b3_15 tap2 vss sky130_fd_pr__res_high_po w=2.85 l=0.99

* bit 2, 8 units
xrb2_1 tap2 b2_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb2_2 b2_1 b2_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb2_3 b2_2 b2_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb2_4 b2_3 b2_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb2_5 b2_4 b2_5 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb2_6 b2_5 b2_6 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb2_7 b2_6 b2_7 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb2_8 b2_7 tap1 vss sky130_fd_pr__res_high_po w=2.85 l=0.99

* bit 1, 4 units
xrb1_1 tap1 b1_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb1_2 b1_1 b1_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb1_3 b1_2 b1_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb1_4 b1_3 tap0 vss sky130_fd_pr__res_high_po w=2.85 l=0.99

* bit 0, 2 units
xrb0_1 tap0 b0_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrb0_2 b0_1 rmid vss sky130_fd_pr__res_high_po w=2.85 l=0.99

* TRIM SWITCHES
* about 6 ohm each at tt, four in series under 0.4% of R_min at every corner
xsw3 tap3 trim3 tap2 vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 ad=37.7 as=37.7 pd=260.58 ps=260.58
xsw2 tap2 trim2 tap1 vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 ad=37.7 as=37.7 pd=260.58 ps=260.58
xsw1 tap1 trim1 tap0 vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 ad=37.7 as=37.7 pd=260.58 ps=260.58
xsw0 tap0 trim0 rmid vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 ad=37.7 as=37.7 pd=260.58 ps=260.58

* TRIM RESISTOR R_B, 1 MHZ RANGE
* R_B = 3.5*R_A at every code: each R_A pair of units becomes a stack of seven, so a
* code step keeps its percentage in both ranges. The ratio is not 3, because gm*R of the
* reference rises as the devices move toward weak inversion, and 3.5 puts the nominal
* corners on codes 1 to 14 in the 1 MHz range as in the 4 MHz range.
* R_min, 14.5 stacks (101 units)
xrbf_1 rmid bf_1 vss bq_rstack
xrbf_2 bf_1 bf_2 vss bq_rstack
xrbf_3 bf_2 bf_3 vss bq_rstack
xrbf_4 bf_3 bf_4 vss bq_rstack
xrbf_5 bf_4 bf_5 vss bq_rstack
xrbf_6 bf_5 bf_6 vss bq_rstack
xrbf_7 bf_6 bf_7 vss bq_rstack
xrbf_8 bf_7 bf_8 vss bq_rstack
xrbf_9 bf_8 bf_9 vss bq_rstack
xrbf_10 bf_9 bf_10 vss bq_rstack
xrbf_11 bf_10 bf_11 vss bq_rstack
xrbf_12 bf_11 bf_12 vss bq_rstack
xrbf_13 bf_12 bf_13 vss bq_rstack
xrbf_14 bf_13 bf_s vss bq_rstack
xrbf_u1 bf_s bf_u1 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrbf_u2 bf_u1 bf_u2 vss sky130_fd_pr__res_high_po w=2.85 l=0.99
xrbf_u3 bf_u2 btap3 vss sky130_fd_pr__res_high_po w=2.85 l=0.99

* bit 3, 8 stacks
xrbb3_1 btap3 bb3_1 vss bq_rstack
xrbb3_2 bb3_1 bb3_2 vss bq_rstack
xrbb3_3 bb3_2 bb3_3 vss bq_rstack
xrbb3_4 bb3_3 bb3_4 vss bq_rstack
xrbb3_5 bb3_4 bb3_5 vss bq_rstack
xrbb3_6 bb3_5 bb3_6 vss bq_rstack
xrbb3_7 bb3_6 bb3_7 vss bq_rstack
xrbb3_8 bb3_7 btap2 vss bq_rstack

* bit 2, 4 stacks
xrbb2_1 btap2 bb2_1 vss bq_rstack
xrbb2_2 bb2_1 bb2_2 vss bq_rstack
xrbb2_3 bb2_2 bb2_3 vss bq_rstack
xrbb2_4 bb2_3 btap1 vss bq_rstack

* bit 1, 2 stacks
xrbb1_1 btap1 bb1_1 vss bq_rstack
xrbb1_2 bb1_1 btap0 vss bq_rstack

* bit 0, 1 stack
xrbb0_1 btap0 vss vss bq_rstack

* R_B TRIM SWITCHES
* R_A's switch width over 3.5, so the switches too scale with the segments
xswb3 btap3 trim3 btap2 vss sky130_fd_pr__nfet_01v8 w=37 l=0.15 ad=10.73 as=10.73 pd=74.58 ps=74.58
xswb2 btap2 trim2 btap1 vss sky130_fd_pr__nfet_01v8 w=37 l=0.15 ad=10.73 as=10.73 pd=74.58 ps=74.58
xswb1 btap1 trim1 btap0 vss sky130_fd_pr__nfet_01v8 w=37 l=0.15 ad=10.73 as=10.73 pd=74.58 ps=74.58
xswb0 btap0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=37 l=0.15 ad=10.73 as=10.73 pd=74.58 ps=74.58

* BAND SWITCH
* shorts R_B while lowband is low, about 6 ohm or 0.1% of R_min
xipb lowband_b lowband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in the 1 MHz range, where l=0.15 leaks 57 nA at ff_hot
xinb lowband_b lowband vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswband rmid lowband_b vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 ad=37.7 as=37.7 pd=260.58 ps=260.58

* VBN OUTPUT
* Three U_pm legs feed three diode units at 3*I_u. The diode unit is U_t (w=12 l=2), the
* unit of every tail on vbn, so the mirror ratio to the filter's tails holds by matching.
* The diodes are apart from the core, so the filter's tails never load the core gates.
xpn1 vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpn2 vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpn3 vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TEST ENABLE
* ten = test and not pd, for the test lines here and for the comparator, so that tmout stays low
* in power-down whatever test does. Each PMOS is l=0.25, because with its gate off a w=1 l=0.15
* PMOS leaks 57 nA at ff_hot and one at l=0.25 a few pA.
xipd pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinpd pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipt tenb test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipp tenb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint tenb test tenm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down, two in series at twice the inverter's width
xinp tenm pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiten ten tenb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnten ten tenb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VBT OUTPUT
* four U_pm legs, opened by the series switch while ten is low
xpt1 tsource pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpt2 tsource pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpt3 tsource pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpt4 tsource pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xst vbt tenb tsource vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diodes, four U_n, the unit of every test tail
xdt1 vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdt2 vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdt3 vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdt4 vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* clamp to vss
xct vbt tenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VPT OUTPUT
* four U_n sinks on the core's gate line, I_u each, opened by the series switch while ten is low;
* vpt comes up beside vbt rather than after it, and with four times the current of one diode, so the
* test tails never run before their PMOS legs at turn-on
xnt1 psink ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnt2 psink ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnt3 psink ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnt4 psink ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp vpt ten psink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diodes, four U_p
xdp1 vpt vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp2 vpt vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp3 vpt vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp4 vpt vpt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* clamp to vdd
xcp vpt ten vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN CLAMPS
* Both gate lines go to their off rail, which stops the core, the mirrors and every leg on pgate.
* The kick node is held low so that the kick device stays off while pgate sits at vdd. vbn is
* pulled to vss so that no tail on it runs from charge left on the line, and the test clamps
* above hold vbt and vpt off through ten.
xcpg pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 for the leakage into pgate while the core runs
xcng ngate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckick kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOAD ESTIMATES
cwp pgate vss 30f $ wire load estimate, gate line to thirteen mirror legs
cwn ngate vss 20f $ wire load estimate, core gate line
cwr rtop vss 10f $ wire load estimate, run to the resistor array
cwm rmid vss 10f $ wire load estimate, R_A to R_B and the band switch
cwt tsource vss 5f $ wire load estimate
.ends bq_bias
