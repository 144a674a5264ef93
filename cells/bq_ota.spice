.subckt bq_ota ina inb outa outb lda ldb vbn vbt vpt vdd vss

* MULTI-TANH DOUBLET
* Each pair sets six U_n against a lone side of about one U_n of drive, which moves its gm peak
* about 100 mV off zero. Pair a leans to ina and pair b to inb, so the two peaks sit either
* side of zero and the incremental gm at tt stays within 2% over +-100 mV differential.

* pair a, wide side on ina
xaw1 outa ina sa vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaw2 outa ina sa vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaw3 outa ina sa vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaw4 outa ina sa vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaw5 outa ina sa vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaw6 outa ina sa vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lone side, two stacks of two at 4.5 times the gate area of a U_n
* Its offset sets most of the pair's, which moves the DC gain through the lean. A single
* w=12 l=2 device would carry about 1.6 U_n at the same gate voltage and collapse the lean,
* so the stacks keep l=1, and w=6.75 gives back the gm lost to the stack and the gate load.
xan1 outb inb ma1 vss sky130_fd_pr__nfet_01v8 w=6.75 l=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
xan2 ma1 inb sa vss sky130_fd_pr__nfet_01v8 w=6.75 l=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
xan3 outb inb ma2 vss sky130_fd_pr__nfet_01v8 w=6.75 l=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
xan4 ma2 inb sa vss sky130_fd_pr__nfet_01v8 w=6.75 l=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
* tail a, seven U_t (w=12 l=2), the W/L of U_n at four times the area, so that the input and
* feedback cells' tails match. A U_t passes about 1.6 U_n at equal gate voltage, so it is biased
* only from U_t diodes.
xat1 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xat2 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xat3 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xat4 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xat5 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xat6 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xat7 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pair b, wide side on inb
xbw1 outb inb sb vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbw2 outb inb sb vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbw3 outb inb sb vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbw4 outb inb sb vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbw5 outb inb sb vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbw6 outb inb sb vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lone side, two stacks of two
xbn1 outa ina mb1 vss sky130_fd_pr__nfet_01v8 w=6.75 l=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
xbn2 mb1 ina sb vss sky130_fd_pr__nfet_01v8 w=6.75 l=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
xbn3 outa ina mb2 vss sky130_fd_pr__nfet_01v8 w=6.75 l=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
xbn4 mb2 ina sb vss sky130_fd_pr__nfet_01v8 w=6.75 l=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
* tail b, seven U_t
xbt1 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbt2 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbt3 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbt4 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbt5 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbt6 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbt7 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* LOADS
* seven U_p a side at I_u each, the density of the CMFB diode
xla1 outa lda vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xla2 outa lda vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xla3 outa lda vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xla4 outa lda vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xla5 outa lda vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xla6 outa lda vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xla7 outa lda vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb1 outb ldb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb2 outb ldb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb3 outb ldb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb4 outb ldb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb5 outb ldb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb6 outb ldb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb7 outb ldb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BOOST DOUBLET
* A scaled copy of the doublet, 7/12 of its size: each pair three units of w=7 against one
* of w=3.5, at the same current density. The boost adds 0.58*gm by matching, so
* gm' = 1.58*gm rather than the 1.5*gm of the ideal loop, because the compression of the g2
* cells and the test-mode gate load pull the oscillation below f0.
* Both halves are kept so that the even-order parts cancel, as in the main doublet.

* pair c, wide side on ina
xcw1 outa ina sc vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcw2 outa ina sc vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcw3 outa ina sc vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcn outb inb sc vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* tail c, 24.5 um of U_n width
xct1 sc vbt vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xct2 sc vbt vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xct3 sc vbt vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcth sc vbt vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* pair d, wide side on inb
xdw1 outb inb sd vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdw2 outb inb sd vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdw3 outb inb sd vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdn outa ina sd vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* tail d, 24.5 um of U_n width
xdt1 sd vbt vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdt2 sd vbt vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdt3 sd vbt vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdth sd vbt vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* boost supply legs, 24.5 um of U_p width a side, carry the whole boost current so the CM loops never see it
xpa1 outa vpt vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpa2 outa vpt vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpa3 outa vpt vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpah outa vpt vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpb1 outb vpt vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpb2 outb vpt vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpb3 outb vpt vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpbh outb vpt vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58

.ends bq_ota
