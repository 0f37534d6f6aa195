* cascmirror_n1to4_w2p5_l0p5: written by farpaircells.cells.cascmirror
* 1:4, rows BBABB, a dummy finger at each row end
.subckt cascmirror_n1to4_w2p5_l0p5 iref iout vcas vss
XM1 x1 iref vss vss sg13_lv_nmos w=5u l=0.5u ng=2
XC1 iref vcas x1 vss sg13_lv_nmos w=5u l=0.5u ng=2
XM2 x2 iref vss vss sg13_lv_nmos w=20u l=0.5u ng=8
XC2 iout vcas x2 vss sg13_lv_nmos w=20u l=0.5u ng=8
XD vss vss vss vss sg13_lv_nmos w=5u l=0.5u ng=2
.ends cascmirror_n1to4_w2p5_l0p5
