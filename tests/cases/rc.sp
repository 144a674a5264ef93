RC lowpass, the ngspice output that the measurement tests read (rc_ac.txt, rc_tran.txt)
* Run from tests/cases with: ngspice -b rc.sp
vin in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 159p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 100meg
let gain_db = db(v(out))
wrdata rc_ac.txt gain_db
tran 20n 8u 0 20n
wrdata rc_tran.txt v(out) v(in)
.endc
.end
