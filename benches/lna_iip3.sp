* lna iip3 bench: two tones at 1.00 and 1.02 GHz, at two levels
*----------------------------------------------------------------------
* The core block and its reference at the corner's supply, between a
* floating 100 ohm source of two equal tones and 100 ohm across its
* outputs. The signal pins hold their own bias, so neither side has a
* dc block. Each level runs 100 ns from the operating point, and the
* last 50 ns (whole periods of both tones and both IM3 products) go on
* a 5 ps grid to iip3_low.txt and iip3_high.txt, the differential
* output first and the source's open-circuit voltage second. The
* interstage coupling settles with about 10 ns, so the first 50 ns are
* skipped. The tones and the window are given again in the post script.
* The internal step is held to 20 ps, 50 points a period at 1 GHz; on the
* extracted block it moves IIP3 by 0.011 dB at most from a 5 ps step.

.param tone_dbm = -40
.param emf = {sqrt(8 * 100 * 1m * pow(10, tone_dbm / 10))}

VDD   vdd 0 {vdd}
XBIAS ibn vcn vdd 0 cgm_bias
XLNA  inp inn outp outn ibn vcn vdd 0 lna

* two-tone source, available power per tone tone_dbm
V1    inp tone dc 0 sin(0 {emf} 1.00g)
V2    tone src dc 0 sin(0 {emf} 1.02g)
RS    src inn 100

* load
RL    outp outn 100

.control
set num_threads=1
set wr_singlescale

* -40 dBm per tone
tran 5p 100n 50n 20p
linearize
wrdata iip3_low.txt v(outp)-v(outn) v(inp)-v(src)

* -30 dBm per tone
alterparam tone_dbm = -30
reset
tran 5p 100n 50n 20p
linearize
wrdata iip3_high.txt v(outp)-v(outn) v(inp)-v(src)
.endc
.end
