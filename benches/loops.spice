* Bioquad with its common-mode loops opened at the load lines, all trim pins low
.param testlevel=0 vicm={vcm}
.csparam supply={vdd}

* SUPPLIES AND PINS
vdd vdd 0 dc {vdd}
vss vss 0 0
vcm vcm 0 dc {vcm}
vsp sp 0 dc {vicm}
vsn sn 0 dc {vicm}
rsp sp inp 1k
rsn sn inn 1k
vtrim0 trim0s 0 dc 0
vtrim1 trim1s 0 dc 0
vtrim2 trim2s 0 dc 0
vtrim3 trim3s 0 dc 0
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
rtrim3 trim3s trim3 1k
vtest tests 0 dc {vdd*testlevel}
rtest tests test 1k
vpd pd 0 dc 0
vlowband lowbands 0 dc {vdd*lowband}
rlowband lowbands lowband 1k

* TOP LEVEL WITH THE LOOPS BROUGHT OUT
xdut inp inn outp outn vcm trim0 trim1 trim2 trim3 lowband test pd tmout ldxo ldx ldyo ldy vdd vss bioquad_loops
ctmout tmout vss 10f
vtrack track 0 dc {vdd}
xadcp outp vcm track vdd vss adc_sample
xadcn outn vcm track vdd vss adc_sample

* LOOP PROBES
* Voltage and current injection at each break (Middlebrook's double injection), combined below
vix ldx ldxo dc 0 ac 0
iix 0 ldx dc 0 ac 0
viy ldy ldyo dc 0 ac 0
iiy 0 ldy dc 0 ac 0

