* RANGE
* lowband follows band_mhz, and any value but 4 or 1 stops the run
.param lowband={band_mhz == 1 ? 1 : 0}
.csparam band_mhz={band_mhz}
.csparam lowband={lowband}
.control
if (band_mhz ne 4) & (band_mhz ne 1)
  echo "Error: band_mhz is $&band_mhz, where only 4 or 1 is a range"
  quit 1
end
.endc
