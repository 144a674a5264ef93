* Power-down bench around the whole IP, at the code that bioquad/pd.py sets
* TIMING
* The power-down stretch is the same in both ranges, and the wake window scales with the range.
.param t_release=0.3u t_supply=0.4u t_force=0.8u t_edge=1u
.param t_window={3u*4/band_mhz}
.param t_step={4n*4/band_mhz}
.csparam t_release={t_release}
.csparam t_supply={t_supply}
.csparam t_force={t_force}
.csparam t_edge={t_edge}
.csparam t_window={t_window}
.csparam t_step={t_step}
.csparam target_cm={vcm}

* Gear integration, because the trapezoidal rule left the copy's charge current ringing from step
* to step, 4% about its mean at ff_cold in the 1 MHz range.
.option method=gear

* START OF EACH WAKE
* X and the outputs are held at one rail for the last 200 ns of power-down and let go at the pd
* edge. railhigh picks the rail, 0 for vss and 1 for vdd.
vrailhigh railhigh 0 dc 0
brail rail 0 v=v(vdd)*v(railhigh)
vforce force 0 pwl(0 0 {t_force} 0 {t_force+1n} 1 {t_edge} 1 {t_edge+1n} 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
sxp xdut.xloop.xp rail force 0 hold_switch
sxn xdut.xloop.xn rail force 0 hold_switch
soutp outp rail force 0 hold_switch
soutn outn rail force 0 hold_switch

* UNIT COPY
* one U_t on vbn with its drain at 0.6 V, for the bias current
vcopy copy vss 0.6
xcopy copy xdut.xloop.vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
