.subckt adc_sample in vcm track vdd vss
* sampling switch into the 0.5 pF capacitor while track is high
strack in top track vss adc_switch
* capacitor reset to vcm while track is low
shold top vcm vdd track adc_switch
xcs top vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.model adc_switch sw vt=0.9 vh=0.05 ron=300 roff=1e9
.ends adc_sample
