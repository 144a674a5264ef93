* Bioquad supply power at code 8, test low, inputs at vicm
.include ../cells/bq_ota.spice
.include ../cells/bq_cmfb.spice
.include ../cells/bq_bias.spice
.include ../cells/bq_negr.spice
.include ../cells/bq_comp.spice
.include ../cells/bq_core.spice
.include ../cells/bioquad_loops.spice
.include ../cells/bioquad.spice
.include adc.spice
.include fixture.spice
.include band.spice

.param vicm={vcm}
vdd vdd 0 dc {vdd}
vtest tests 0 dc 0
vpd pds 0 dc 0
vtrack track 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
vsp sp 0 dc {vicm}
vsn sn 0 dc {vicm}

* Current is averaged over a settled transient, never taken from the operating point alone
.tran 10n 10u
.meas tran supply avg i(vdd) from=5u to=10u
.meas tran power_mw param='-supply*vdd*1000'
.meas tran supply_ua param='-supply*1e6'
.end
