* Bioquad output offset at code 8, inputs shorted to vicm through 1 kohm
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
vtrack track 0 dc {vdd}
vsp sp 0 dc {vicm}
vsn sn 0 dc {vicm}

* A transient from the operating point, so that a failed operating point can't pass for a settled one
.tran 10n 10u
.meas tran vout_p find v(outp) at=10u
.meas tran vout_n find v(outn) at=10u
.meas tran vos_mv param='(vout_p-vout_n)*1000'
.end
