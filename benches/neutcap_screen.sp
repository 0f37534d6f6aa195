* neutcap screen: transcapacitance of the L9 cells at 1 GHz
*----------------------------------------------------------------------
* Written by farpaircells.benches.neutcap_deck from the screen cells of
* farpaircells.cells.neutcap (make benches). Edit the generator.
*
* The bench of the capacitor's test cells, with no pair: every comb port
* sits on a DC source, so each is an AC ground, and one drain source
* carries 1 V of AC. The current into a gate source over j omega is the
* capacitance from that drain to that gate. The fixture nmos is grounded.

* neutcap_l9_r1: neutcap_m1m2_w0p2_s0p21_n6_l6, 13.2135 fF stated, 18.6030 um2 each
XPR1 pr1dp pr1dn pr1gp pr1gn 0 0 0 0 neutcap_l9_r1
VPR1DP pr1dp 0 0 ac 1
VPR1DN pr1dn 0 0
VPR1GP pr1gp 0 0
VPR1GN pr1gn 0 0
XNR1 nr1dp nr1dn nr1gp nr1gn 0 0 0 0 neutcap_l9_r1
VNR1DP nr1dp 0 0
VNR1DN nr1dn 0 0 ac 1
VNR1GP nr1gp 0 0
VNR1GN nr1gn 0 0

* neutcap_l9_r2: neutcap_m2m3_w0p2_s0p28_n10_l6, 18.3940 fF stated, 35.2272 um2 each
XPR2 pr2dp pr2dn pr2gp pr2gn 0 0 0 0 neutcap_l9_r2
VPR2DP pr2dp 0 0 ac 1
VPR2DN pr2dn 0 0
VPR2GP pr2gp 0 0
VPR2GN pr2gn 0 0
XNR2 nr2dp nr2dn nr2gp nr2gn 0 0 0 0 neutcap_l9_r2
VNR2DP nr2dp 0 0
VNR2DN nr2dn 0 0 ac 1
VNR2GP nr2gp 0 0
VNR2GN nr2gn 0 0

* neutcap_l9_r3: neutcap_m3m4_w0p2_s0p35_n14_l6, 21.4046 fF stated, 56.5750 um2 each
XPR3 pr3dp pr3dn pr3gp pr3gn 0 0 0 0 neutcap_l9_r3
VPR3DP pr3dp 0 0 ac 1
VPR3DN pr3dn 0 0
VPR3GP pr3gp 0 0
VPR3GN pr3gn 0 0
XNR3 nr3dp nr3dn nr3gp nr3gn 0 0 0 0 neutcap_l9_r3
VNR3DP nr3dp 0 0
VNR3DN nr3dn 0 0 ac 1
VNR3GP nr3gp 0 0
VNR3GN nr3gn 0 0

* neutcap_l9_r4: neutcap_m2m3_w0p25_s0p21_n14_l6, 37.6005 fF stated, 46.5426 um2 each
XPR4 pr4dp pr4dn pr4gp pr4gn 0 0 0 0 neutcap_l9_r4
VPR4DP pr4dp 0 0 ac 1
VPR4DN pr4dn 0 0
VPR4GP pr4gp 0 0
VPR4GN pr4gn 0 0
XNR4 nr4dp nr4dn nr4gp nr4gn 0 0 0 0 neutcap_l9_r4
VNR4DP nr4dp 0 0
VNR4DN nr4dn 0 0 ac 1
VNR4GP nr4gp 0 0
VNR4GN nr4gn 0 0

* neutcap_l9_r5: neutcap_m3m4_w0p25_s0p28_n6_l6, 10.6542 fF stated, 23.6280 um2 each
XPR5 pr5dp pr5dn pr5gp pr5gn 0 0 0 0 neutcap_l9_r5
VPR5DP pr5dp 0 0 ac 1
VPR5DN pr5dn 0 0
VPR5GP pr5gp 0 0
VPR5GN pr5gn 0 0
XNR5 nr5dp nr5dn nr5gp nr5gn 0 0 0 0 neutcap_l9_r5
VNR5DP nr5dp 0 0
VNR5DN nr5dn 0 0 ac 1
VNR5GP nr5gp 0 0
VNR5GN nr5gn 0 0

* neutcap_l9_r6: neutcap_m1m2_w0p25_s0p35_n10_l6, 12.9362 fF stated, 44.1650 um2 each
XPR6 pr6dp pr6dn pr6gp pr6gn 0 0 0 0 neutcap_l9_r6
VPR6DP pr6dp 0 0 ac 1
VPR6DN pr6dn 0 0
VPR6GP pr6gp 0 0
VPR6GN pr6gn 0 0
XNR6 nr6dp nr6dn nr6gp nr6gn 0 0 0 0 neutcap_l9_r6
VNR6DP nr6dp 0 0
VNR6DN nr6dn 0 0 ac 1
VNR6GP nr6gp 0 0
VNR6GN nr6gn 0 0

* neutcap_l9_r7: neutcap_m3m4_w0p3_s0p21_n10_l6, 26.3044 fF stated, 37.1358 um2 each
XPR7 pr7dp pr7dn pr7gp pr7gn 0 0 0 0 neutcap_l9_r7
VPR7DP pr7dp 0 0 ac 1
VPR7DN pr7dn 0 0
VPR7GP pr7gp 0 0
VPR7GN pr7gn 0 0
XNR7 nr7dp nr7dn nr7gp nr7gn 0 0 0 0 neutcap_l9_r7
VNR7DP nr7dp 0 0
VNR7DN nr7dn 0 0 ac 1
VNR7GP nr7gp 0 0
VNR7GN nr7gn 0 0

* neutcap_l9_r8: neutcap_m1m2_w0p3_s0p28_n14_l6, 24.3128 fF stated, 58.9984 um2 each
XPR8 pr8dp pr8dn pr8gp pr8gn 0 0 0 0 neutcap_l9_r8
VPR8DP pr8dp 0 0 ac 1
VPR8DN pr8dn 0 0
VPR8GP pr8gp 0 0
VPR8GN pr8gn 0 0
XNR8 nr8dp nr8dn nr8gp nr8gn 0 0 0 0 neutcap_l9_r8
VNR8DP nr8dp 0 0
VNR8DN nr8dn 0 0 ac 1
VNR8GP nr8gp 0 0
VNR8GN nr8gn 0 0

* neutcap_l9_r9: neutcap_m2m3_w0p3_s0p35_n6_l6, 8.1280 fF stated, 28.8350 um2 each
XPR9 pr9dp pr9dn pr9gp pr9gn 0 0 0 0 neutcap_l9_r9
VPR9DP pr9dp 0 0 ac 1
VPR9DN pr9dn 0 0
VPR9GP pr9gp 0 0
VPR9GN pr9gn 0 0
XNR9 nr9dp nr9dn nr9gp nr9gn 0 0 0 0 neutcap_l9_r9
VNR9DP nr9dp 0 0
VNR9DN nr9dn 0 0 ac 1
VNR9GP nr9gp 0 0
VNR9GN nr9gn 0 0

* neutcap_l9_confirm: neutcap_m3m4_w0p2_s0p21_n14_l6, 37.2934 fF stated, 41.6286 um2 each
XPCONFIRM pconfirmdp pconfirmdn pconfirmgp pconfirmgn 0 0 0 0 neutcap_l9_confirm
VPCONFIRMDP pconfirmdp 0 0 ac 1
VPCONFIRMDN pconfirmdn 0 0
VPCONFIRMGP pconfirmgp 0 0
VPCONFIRMGN pconfirmgn 0 0
XNCONFIRM nconfirmdp nconfirmdn nconfirmgp nconfirmgn 0 0 0 0 neutcap_l9_confirm
VNCONFIRMDP nconfirmdp 0 0
VNCONFIRMDN nconfirmdn 0 0 ac 1
VNCONFIRMGP nconfirmgp 0 0
VNCONFIRMGN nconfirmgn 0 0

* neutcap_l9_core: neutcap_m2m3_w0p2_s0p21_n10_l6, 25.8963 fF stated, 30.1158 um2 each
XPCORE pcoredp pcoredn pcoregp pcoregn 0 0 0 0 neutcap_l9_core
VPCOREDP pcoredp 0 0 ac 1
VPCOREDN pcoredn 0 0
VPCOREGP pcoregp 0 0
VPCOREGN pcoregn 0 0
XNCORE ncoredp ncoredn ncoregp ncoregn 0 0 0 0 neutcap_l9_core
VNCOREDP ncoredp 0 0
VNCOREDN ncoredn 0 0 ac 1
VNCOREGP ncoregp 0 0
VNCOREGN ncoregn 0 0

.control
set num_threads=1
ac lin 1 1e+09 1e+09
let omega = 2 * pi * 1e+09
let cw_p_r1 = imag(i(vpr1gn)) / omega * 1e15
let cw_n_r1 = imag(i(vnr1gp)) / omega * 1e15
let own_p_r1 = imag(i(vpr1gp)) / omega * 1e15
let own_n_r1 = imag(i(vnr1gn)) / omega * 1e15
let mm_r1 = 200 * abs(cw_p_r1 - cw_n_r1) / (cw_p_r1 + cw_n_r1)
print cw_p_r1 cw_n_r1 mm_r1 own_p_r1 own_n_r1
let cw_p_r2 = imag(i(vpr2gn)) / omega * 1e15
let cw_n_r2 = imag(i(vnr2gp)) / omega * 1e15
let own_p_r2 = imag(i(vpr2gp)) / omega * 1e15
let own_n_r2 = imag(i(vnr2gn)) / omega * 1e15
let mm_r2 = 200 * abs(cw_p_r2 - cw_n_r2) / (cw_p_r2 + cw_n_r2)
print cw_p_r2 cw_n_r2 mm_r2 own_p_r2 own_n_r2
let cw_p_r3 = imag(i(vpr3gn)) / omega * 1e15
let cw_n_r3 = imag(i(vnr3gp)) / omega * 1e15
let own_p_r3 = imag(i(vpr3gp)) / omega * 1e15
let own_n_r3 = imag(i(vnr3gn)) / omega * 1e15
let mm_r3 = 200 * abs(cw_p_r3 - cw_n_r3) / (cw_p_r3 + cw_n_r3)
print cw_p_r3 cw_n_r3 mm_r3 own_p_r3 own_n_r3
let cw_p_r4 = imag(i(vpr4gn)) / omega * 1e15
let cw_n_r4 = imag(i(vnr4gp)) / omega * 1e15
let own_p_r4 = imag(i(vpr4gp)) / omega * 1e15
let own_n_r4 = imag(i(vnr4gn)) / omega * 1e15
let mm_r4 = 200 * abs(cw_p_r4 - cw_n_r4) / (cw_p_r4 + cw_n_r4)
print cw_p_r4 cw_n_r4 mm_r4 own_p_r4 own_n_r4
let cw_p_r5 = imag(i(vpr5gn)) / omega * 1e15
let cw_n_r5 = imag(i(vnr5gp)) / omega * 1e15
let own_p_r5 = imag(i(vpr5gp)) / omega * 1e15
let own_n_r5 = imag(i(vnr5gn)) / omega * 1e15
let mm_r5 = 200 * abs(cw_p_r5 - cw_n_r5) / (cw_p_r5 + cw_n_r5)
print cw_p_r5 cw_n_r5 mm_r5 own_p_r5 own_n_r5
let cw_p_r6 = imag(i(vpr6gn)) / omega * 1e15
let cw_n_r6 = imag(i(vnr6gp)) / omega * 1e15
let own_p_r6 = imag(i(vpr6gp)) / omega * 1e15
let own_n_r6 = imag(i(vnr6gn)) / omega * 1e15
let mm_r6 = 200 * abs(cw_p_r6 - cw_n_r6) / (cw_p_r6 + cw_n_r6)
print cw_p_r6 cw_n_r6 mm_r6 own_p_r6 own_n_r6
let cw_p_r7 = imag(i(vpr7gn)) / omega * 1e15
let cw_n_r7 = imag(i(vnr7gp)) / omega * 1e15
let own_p_r7 = imag(i(vpr7gp)) / omega * 1e15
let own_n_r7 = imag(i(vnr7gn)) / omega * 1e15
let mm_r7 = 200 * abs(cw_p_r7 - cw_n_r7) / (cw_p_r7 + cw_n_r7)
print cw_p_r7 cw_n_r7 mm_r7 own_p_r7 own_n_r7
let cw_p_r8 = imag(i(vpr8gn)) / omega * 1e15
let cw_n_r8 = imag(i(vnr8gp)) / omega * 1e15
let own_p_r8 = imag(i(vpr8gp)) / omega * 1e15
let own_n_r8 = imag(i(vnr8gn)) / omega * 1e15
let mm_r8 = 200 * abs(cw_p_r8 - cw_n_r8) / (cw_p_r8 + cw_n_r8)
print cw_p_r8 cw_n_r8 mm_r8 own_p_r8 own_n_r8
let cw_p_r9 = imag(i(vpr9gn)) / omega * 1e15
let cw_n_r9 = imag(i(vnr9gp)) / omega * 1e15
let own_p_r9 = imag(i(vpr9gp)) / omega * 1e15
let own_n_r9 = imag(i(vnr9gn)) / omega * 1e15
let mm_r9 = 200 * abs(cw_p_r9 - cw_n_r9) / (cw_p_r9 + cw_n_r9)
print cw_p_r9 cw_n_r9 mm_r9 own_p_r9 own_n_r9
let cw_p_confirm = imag(i(vpconfirmgn)) / omega * 1e15
let cw_n_confirm = imag(i(vnconfirmgp)) / omega * 1e15
let own_p_confirm = imag(i(vpconfirmgp)) / omega * 1e15
let own_n_confirm = imag(i(vnconfirmgn)) / omega * 1e15
let mm_confirm = 200 * abs(cw_p_confirm - cw_n_confirm) / (cw_p_confirm + cw_n_confirm)
print cw_p_confirm cw_n_confirm mm_confirm own_p_confirm own_n_confirm
let cw_p_core = imag(i(vpcoregn)) / omega * 1e15
let cw_n_core = imag(i(vncoregp)) / omega * 1e15
let own_p_core = imag(i(vpcoregp)) / omega * 1e15
let own_n_core = imag(i(vncoregn)) / omega * 1e15
let mm_core = 200 * abs(cw_p_core - cw_n_core) / (cw_p_core + cw_n_core)
print cw_p_core cw_n_core mm_core own_p_core own_n_core
.endc
.end
