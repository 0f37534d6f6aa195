* lna sp bench: S-parameters and noise between 100 ohm differential ports
*----------------------------------------------------------------------
* Port 1 lies between inp and inn and port 2 between outp and outn, both
* floating, so the pins keep their own bias. The sweep runs 100 points a
* decade from 10 MHz to 20.4 GHz with noise (grid.s2p, grid_noise.txt).
* Figures at 0.3, 1, 2 and 20 GHz come from runs at exactly those
* frequencies (at_*.s2p, at_*_noise.txt). Each edge of the band where
* |S21| stays within 3 dB of its grid peak is bracketed on the grid and
* swept again with 41 points between the two grid points (edge_lo.s2p,
* edge_hi.s2p).

VDD   vdd 0 {vdd}
XBIAS ibn vcn vdd 0 cgm_bias
XLNA  inp inn outp outn ibn vcn vdd 0 lna

VP1   inp inn dc 0 ac 1 portnum 1 z0 100
VP2   outp outn dc 0 ac 0 portnum 2 z0 100

.control
set num_threads=1
let Rbase = 100

* grid
sp dec 100 10meg 20.5g 1
wrs2p grid.s2p
wrdata grid_noise.txt NF NFmin Rn SOpt

* band edges on the grid; point 200 is 1 GHz and point 330 the last
* one under 20 GHz
let gain = db(S_2_1)
let level = vecmax(gain[0,330]) - 3
let freq = real(frequency)
let k = 200
while (k > 0) and (gain[k - 1] >= level)
  let k = k - 1
end
let lo = k
let k = 200
while (k < 330) and (gain[k + 1] >= level)
  let k = k + 1
end
let hi = k
let lo_a = freq[lo - 1]
let lo_b = freq[lo]
let hi_a = freq[hi]
let hi_b = freq[hi + 1]
set lo_a = "$&lo_a"
set lo_b = "$&lo_b"
set hi_a = "$&hi_a"
set hi_b = "$&hi_b"
set lo_found = "$&lo"
set hi_found = "$&hi"

* named frequencies
sp lin 1 0.3g 0.3g 1
wrs2p at_0p3g.s2p
sp lin 1 1g 1g 1
wrs2p at_1g.s2p
wrdata at_1g_noise.txt NF NFmin Rn SOpt
sp lin 1 2g 2g 1
wrs2p at_2g.s2p
sp lin 1 20g 20g 1
wrs2p at_20g.s2p

* dense sweeps over the bracketed edges
if $lo_found > 0
  sp lin 41 $lo_a $lo_b 1
  wrs2p edge_lo.s2p
end
if $hi_found < 330
  sp lin 41 $hi_a $hi_b 1
  wrs2p edge_hi.s2p
end
.endc
.end
