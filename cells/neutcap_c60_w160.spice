* neutcap_c60_w160: written by farpaircells.cells.neutcap
* neutcap_m2m3_w0p2_s0p21_n14_l9p4 on diffpair_w160_nf64, 57.63 fF stated for each capacitor, 61.79 um2 drawn for each
.subckt neutcap_c60_w160 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=160u l=0.13u ng=64
XMN dn gn tail vss sg13_lv_nmos w=160u l=0.13u ng=64
XMD tail vss tail vss sg13_lv_nmos w=20u l=0.13u ng=8
* finger capacitance is no kit device, so it exists only in the extracted netlist
.ends neutcap_c60_w160
