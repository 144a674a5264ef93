* bq_negr against g2 at one trim code, biased from bq_bias
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

.include band.spice

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS, TEST HIGH AND TEST LOW
* One bq_bias per test level at the same code, with the pins driven through 1 kohm.
vtrim0 trim0s 0 dc {vdd*bit0}
vtrim1 trim1s 0 dc {vdd*bit1}
vtrim2 trim2s 0 dc {vdd*bit2}
vtrim3 trim3s 0 dc {vdd*bit3}
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
rtrim3 trim3s trim3 1k
vlowband lowbands 0 dc {vdd*lowband}
rlowband lowbands lowband 1k
vtest_on test_ons 0 dc {vdd}
rtest_on test_ons test_on 1k
vtest_off test_offs 0 dc 0
rtest_off test_offs test_off 1k
rpd vss pd 1k
xbias_on trim0 trim1 trim2 trim3 lowband test_on pd vbn vbt vpt ten_on vdd vss bq_bias
xbias_off trim0 trim1 trim2 trim3 lowband test_off pd vbn_off vbt_off vpt_off ten_off vdd vss bq_bias

* CELL, TEST HIGH
vp sp 0 dc {vcm} ac 0.5
vn sn 0 dc {vcm} ac 0.5 180
rsp sp p 1k
rsn sn n 1k
xon p n vbt vpt vdd vss bq_negr

* CELL, TEST HIGH, 30 MV ACROSS
* The Y cell's condition once the test step has settled. The sources sit on the nodes, since the
* cell's DC difference current through 1 kohm would take millivolts off the 30 mV.
vp_dc p_dc 0 dc {vcm+0.015} ac 0.5
vn_dc n_dc 0 dc {vcm-0.015} ac 0.5 180
xon_dc p_dc n_dc vbt vpt vdd vss bq_negr

* CELL, TEST LOW
vp_off sp_off 0 dc {vcm} ac 0.5
vn_off sn_off 0 dc {vcm} ac 0.5 180
rsp_off sp_off p_off 1k
rsn_off sn_off n_off 1k
xoff p_off n_off vbt_off vpt_off vdd vss bq_negr

* G2 REFERENCE
* One transconductor cell, self-connected between nodes a and b as in the core, with its boost
* tied off as there. Its loads are off and the sources carry the pair current.
va sa 0 dc {vcm} ac 1
vb sb 0 dc {vcm}
rsa sa a 1k
rsb sb b 1k
xg2 a b a b vdd vdd vbn vss vdd vdd vss bq_ota
