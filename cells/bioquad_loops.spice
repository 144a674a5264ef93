* The common-mode loop lines are ports here (CMFB outputs ldxo and ldyo, load gates ldx and
* ldy) so that the stability bench opens them on the whole circuit; bioquad closes them.
.subckt bioquad_loops inp inn outp outn vcm trim0 trim1 trim2 trim3 lowband test pd tmout ldxo ldx ldyo ldy vdd vss
xbias trim0 trim1 trim2 trim3 lowband test pd vbn vbt vpt ten vdd vss bq_bias
xcore inp inn xp xn outp outn vcm ldxo ldx ldyo ldy lowband pd vbn vbt vpt vdd vss bq_core

* TEST MODE
* one negative conductance on each node pair
xnegx xp xn vbt vpt vdd vss bq_negr
xnegy outp outn vbt vpt vdd vss bq_negr

* The comparator reads X, not the outputs. With both nodes at -g2 the input step leaves
* 1.5 times itself as a DC offset on Y and none on X, and on Y that offset can hold the
* comparator on one side of a small oscillation. Its enable is the bias's ten, test gated by
* pd, so that tmout stays low in power-down.
xcomp xp xn vbt ten tmout vdd vss bq_comp
.ends bioquad_loops
