.subckt adc_sample in vcm track vdd vss
* ngspice's sw element stays open in AC analysis whatever its control, so each switch is a
* conductance that its control sets smoothly: 300 ohm when on, 1 Gohm when off, 0.9 V threshold.
* sampling switch into the 0.5 pF capacitor while track is high
btrack in top i=v(in,top)*(1e-9 + 0.5/300*(1 + tanh((v(track,vss) - 0.9)/0.02)))
* capacitor reset to vcm while track is low
bhold top vcm i=v(top,vcm)*(1e-9 + 0.5/300*(1 + tanh((v(vdd,track) - 0.9)/0.02)))
xcs top vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends adc_sample
