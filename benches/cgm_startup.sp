* cgm_bias start-up from a supply ramp, and its supply sensitivity
*----------------------------------------------------------------------
* The reference feeds the core block, whose signal pins are left open.
* The supply ramps from 0 V to the corner's supply in 1 us, and the
* feed into ibn over 10 us goes to startup.txt, where the post script
* finds when it settles. The operating point at the corner's supply is
* the settled value, and the feed is then read at 1.14 and 1.26 V.

* The ramp's 1 us is given again as ramp in the control block.
VDD   vdd 0 dc {vdd} pwl(0 0 1u {vdd})
XBIAS ibx vcn vdd 0 cgm_bias
VIB   ibx ibn 0
XLNA  inp inn outp outn ibn vcn vdd 0 lna

.control
set num_threads=1
let ramp = 1e-6
tran 2n 10u
let feed_ua = i(vib) * 1e6
wrdata startup.txt feed_ua
op
let op_ua = i(vib) * 1e6
print op_ua ramp > startup_op.txt
set mid = "$&op_ua"
alter VDD dc = 1.14
op
let low = i(vib) * 1e6
set low = "$&low"
alter VDD dc = 1.26
op
let supply_pct = abs(i(vib) * 1e6 - $low) / $mid * 100
print supply_pct
.endc
.end
