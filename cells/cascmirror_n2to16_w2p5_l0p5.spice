* cascmirror_n2to16_w2p5_l0p5: written by farpaircells.cells.cascmirror
* 1:8, rows BBBBABBBB / BBBBABBBB, a dummy finger at each row end
.subckt cascmirror_n2to16_w2p5_l0p5 iref iout vcas vss
XM1 x1 iref vss vss sg13_lv_nmos w=10u l=0.5u ng=4
XC1 iref vcas x1 vss sg13_lv_nmos w=10u l=0.5u ng=4
XM2 x2 iref vss vss sg13_lv_nmos w=80u l=0.5u ng=32
XC2 iout vcas x2 vss sg13_lv_nmos w=80u l=0.5u ng=32
XD vss vss vss vss sg13_lv_nmos w=10u l=0.5u ng=4
.ends cascmirror_n2to16_w2p5_l0p5
