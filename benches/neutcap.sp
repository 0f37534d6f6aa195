* neutcap characterisation: transcapacitance at 1 GHz
*----------------------------------------------------------------------
* Written by farpaircells.benches.neutcap_deck from the test cells of
* farpaircells.cells.neutcap (make benches). Edit the generator.
*
* Every port of a test cell sits on a DC source, so each port is an AC
* ground, and one drain source carries 1 V of AC. The current into a gate
* source over j omega is the capacitance from that drain to that gate.
* The pair carries 20 uA per um of each device from a tail source that a
* large capacitor grounds at 1 GHz, the drains sit 0.36 V under the
* supply and the gates at 0.7 V. The extraction writes every finger of
* the pair as a device of its own, with pre_layout=0, which drops the
* model's own estimate of the wiring. One lone finger written the same
* way, at the same bias and times the finger count, gives the device's
* own Cgd. It is taken from the drain to own-gate capacitance to leave
* the coupling of the wiring and the capacitor.

.param vcm=0.7 vload=0.36 idens=20u

* neutcap_c11_w30: neutcap_m2m3_w0p2_s0p21_n6_l4p2, 10.3521 fF stated, 13.8330 um2 each
XPC11 pc11dp pc11dn pc11gp pc11gn pc11t 0 neutcap_c11_w30
VPC11DP pc11dp 0 {vdd-vload} ac 1
VPC11DN pc11dn 0 {vdd-vload}
VPC11GP pc11gp 0 {vcm}
VPC11GN pc11gn 0 {vcm}
IPC11T pc11t 0 {2*idens*30}
CPC11T pc11t 0 1u
XNC11 nc11dp nc11dn nc11gp nc11gn nc11t 0 neutcap_c11_w30
VNC11DP nc11dp 0 {vdd-vload}
VNC11DN nc11dn 0 {vdd-vload} ac 1
VNC11GP nc11gp 0 {vcm}
VNC11GN nc11gn 0 {vcm}
INC11T nc11t 0 {2*idens*30}
CNC11T nc11t 0 1u

* neutcap_c22_w60: neutcap_m2m3_w0p2_s0p21_n9_l5p4, 20.8376 fF stated, 24.9096 um2 each
XPC22 pc22dp pc22dn pc22gp pc22gn pc22t 0 neutcap_c22_w60
VPC22DP pc22dp 0 {vdd-vload} ac 1
VPC22DN pc22dn 0 {vdd-vload}
VPC22GP pc22gp 0 {vcm}
VPC22GN pc22gn 0 {vcm}
IPC22T pc22t 0 {2*idens*60}
CPC22T pc22t 0 1u
XNC22 nc22dp nc22dn nc22gp nc22gn nc22t 0 neutcap_c22_w60
VNC22DP nc22dp 0 {vdd-vload}
VNC22DN nc22dn 0 {vdd-vload} ac 1
VNC22GP nc22gp 0 {vcm}
VNC22GN nc22gn 0 {vcm}
INC22T nc22t 0 {2*idens*60}
CNC22T nc22t 0 1u

* neutcap_c30_w80: neutcap_m2m3_w0p2_s0p21_n10_l6p6, 28.3797 fF stated, 32.6898 um2 each
XPC30 pc30dp pc30dn pc30gp pc30gn pc30t 0 neutcap_c30_w80
VPC30DP pc30dp 0 {vdd-vload} ac 1
VPC30DN pc30dn 0 {vdd-vload}
VPC30GP pc30gp 0 {vcm}
VPC30GN pc30gn 0 {vcm}
IPC30T pc30t 0 {2*idens*80}
CPC30T pc30t 0 1u
XNC30 nc30dp nc30dn nc30gp nc30gn nc30t 0 neutcap_c30_w80
VNC30DP nc30dp 0 {vdd-vload}
VNC30DN nc30dn 0 {vdd-vload} ac 1
VNC30GP nc30gp 0 {vcm}
VNC30GN nc30gn 0 {vcm}
INC30T nc30t 0 {2*idens*80}
CNC30T nc30t 0 1u

* neutcap_c60_w160: neutcap_m2m3_w0p2_s0p21_n14_l9p4, 57.6286 fF stated, 61.7906 um2 each
XPC60 pc60dp pc60dn pc60gp pc60gn pc60t 0 neutcap_c60_w160
VPC60DP pc60dp 0 {vdd-vload} ac 1
VPC60DN pc60dn 0 {vdd-vload}
VPC60GP pc60gp 0 {vcm}
VPC60GN pc60gn 0 {vcm}
IPC60T pc60t 0 {2*idens*160}
CPC60T pc60t 0 1u
XNC60 nc60dp nc60dn nc60gp nc60gn nc60t 0 neutcap_c60_w160
VNC60DP nc60dp 0 {vdd-vload}
VNC60DN nc60dn 0 {vdd-vload} ac 1
VNC60GP nc60gp 0 {vcm}
VNC60GN nc60gn 0 {vcm}
INC60T nc60t 0 {2*idens*160}
CNC60T nc60t 0 1u

* lone finger of sg13_lv_nmos, w=2.5u l=0.13u
XREF1 ref1d ref1g ref1s 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 pre_layout=0
VREF1D ref1d 0 {vdd-vload} ac 1
VREF1G ref1g 0 {vcm}
IREF1S ref1s 0 {idens*2.5}
CREF1S ref1s 0 1u

.control
set num_threads=1
ac lin 1 1e+09 1e+09
let omega = 2 * pi * 1e+09
let cw_p_c11 = imag(i(vpc11gn)) / omega * 1e15
let cw_n_c11 = imag(i(vnc11gp)) / omega * 1e15
let cgd_c11 = 12 * imag(i(vref1g)) / omega * 1e15
let own_p_c11 = imag(i(vpc11gp)) / omega * 1e15 - cgd_c11
let own_n_c11 = imag(i(vnc11gn)) / omega * 1e15 - cgd_c11
let own_c11 = (own_p_c11 + own_n_c11 + abs(own_p_c11 - own_n_c11)) / 2
let mm_c11 = 200 * abs(cw_p_c11 - cw_n_c11) / (cw_p_c11 + cw_n_c11)
let e_p_c11 = abs(cw_p_c11 / 10.3521 - 1)
let e_n_c11 = abs(cw_n_c11 / 10.3521 - 1)
let err_c11 = 50 * (e_p_c11 + e_n_c11 + abs(e_p_c11 - e_n_c11))
let cpa_c11 = (cw_p_c11 + cw_n_c11) / 2 / 13.8330
print cw_p_c11 cw_n_c11 mm_c11 err_c11
print cgd_c11 own_p_c11 own_n_c11 own_c11 cpa_c11
let cw_p_c22 = imag(i(vpc22gn)) / omega * 1e15
let cw_n_c22 = imag(i(vnc22gp)) / omega * 1e15
let cgd_c22 = 24 * imag(i(vref1g)) / omega * 1e15
let own_p_c22 = imag(i(vpc22gp)) / omega * 1e15 - cgd_c22
let own_n_c22 = imag(i(vnc22gn)) / omega * 1e15 - cgd_c22
let own_c22 = (own_p_c22 + own_n_c22 + abs(own_p_c22 - own_n_c22)) / 2
let mm_c22 = 200 * abs(cw_p_c22 - cw_n_c22) / (cw_p_c22 + cw_n_c22)
let e_p_c22 = abs(cw_p_c22 / 20.8376 - 1)
let e_n_c22 = abs(cw_n_c22 / 20.8376 - 1)
let err_c22 = 50 * (e_p_c22 + e_n_c22 + abs(e_p_c22 - e_n_c22))
let cpa_c22 = (cw_p_c22 + cw_n_c22) / 2 / 24.9096
print cw_p_c22 cw_n_c22 mm_c22 err_c22
print cgd_c22 own_p_c22 own_n_c22 own_c22 cpa_c22
let cw_p_c30 = imag(i(vpc30gn)) / omega * 1e15
let cw_n_c30 = imag(i(vnc30gp)) / omega * 1e15
let cgd_c30 = 32 * imag(i(vref1g)) / omega * 1e15
let own_p_c30 = imag(i(vpc30gp)) / omega * 1e15 - cgd_c30
let own_n_c30 = imag(i(vnc30gn)) / omega * 1e15 - cgd_c30
let own_c30 = (own_p_c30 + own_n_c30 + abs(own_p_c30 - own_n_c30)) / 2
let mm_c30 = 200 * abs(cw_p_c30 - cw_n_c30) / (cw_p_c30 + cw_n_c30)
let e_p_c30 = abs(cw_p_c30 / 28.3797 - 1)
let e_n_c30 = abs(cw_n_c30 / 28.3797 - 1)
let err_c30 = 50 * (e_p_c30 + e_n_c30 + abs(e_p_c30 - e_n_c30))
let cpa_c30 = (cw_p_c30 + cw_n_c30) / 2 / 32.6898
print cw_p_c30 cw_n_c30 mm_c30 err_c30
print cgd_c30 own_p_c30 own_n_c30 own_c30 cpa_c30
let cw_p_c60 = imag(i(vpc60gn)) / omega * 1e15
let cw_n_c60 = imag(i(vnc60gp)) / omega * 1e15
let cgd_c60 = 64 * imag(i(vref1g)) / omega * 1e15
let own_p_c60 = imag(i(vpc60gp)) / omega * 1e15 - cgd_c60
let own_n_c60 = imag(i(vnc60gn)) / omega * 1e15 - cgd_c60
let own_c60 = (own_p_c60 + own_n_c60 + abs(own_p_c60 - own_n_c60)) / 2
let mm_c60 = 200 * abs(cw_p_c60 - cw_n_c60) / (cw_p_c60 + cw_n_c60)
let e_p_c60 = abs(cw_p_c60 / 57.6286 - 1)
let e_n_c60 = abs(cw_n_c60 / 57.6286 - 1)
let err_c60 = 50 * (e_p_c60 + e_n_c60 + abs(e_p_c60 - e_n_c60))
let cpa_c60 = (cw_p_c60 + cw_n_c60) / 2 / 61.7906
print cw_p_c60 cw_n_c60 mm_c60 err_c60
print cgd_c60 own_p_c60 own_n_c60 own_c60 cpa_c60
.endc
.end
