* cascmirror_n2to2_w2p5_l1: written by farpaircells.cells.cascmirror
* 1:1, rows BAAB, a dummy finger at each row end
.subckt cascmirror_n2to2_w2p5_l1 iref iout vcas vss
XM1 x1 iref vss vss sg13_lv_nmos w=10u l=1u ng=4
XC1 iref vcas x1 vss sg13_lv_nmos w=10u l=1u ng=4
XM2 x2 iref vss vss sg13_lv_nmos w=10u l=1u ng=4
XC2 iout vcas x2 vss sg13_lv_nmos w=10u l=1u ng=4
XD vss vss vss vss sg13_lv_nmos w=5u l=1u ng=2
.ends cascmirror_n2to2_w2p5_l1
