.subckt bioquad inp inn outp outn vcm trim0 trim1 trim2 trim3 test tmout vdd vss
xbias trim0 trim1 trim2 trim3 test vbn vbt vpt vdd vss bq_bias
xcore inp inn xp xn outp outn vcm vbn vbt vpt vdd vss bq_core

* TEST MODE
* one negative conductance on each node pair, then the comparator on the output pair
xnegx xp xn vbt vpt vdd vss bq_negr
xnegy outp outn vbt vpt vdd vss bq_negr
xcomp outp outn vbt test tmout vdd vss bq_comp
.ends bioquad
