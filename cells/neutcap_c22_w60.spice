* neutcap_c22_w60: written by farpaircells.cells.neutcap
* neutcap_m2m3_w0p2_s0p21_n9_l5p4 on diffpair_w60_nf24, 20.84 fF stated for each capacitor, 24.91 um2 drawn for each
.subckt neutcap_c22_w60 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=60u l=0.13u ng=24
XMN dn gn tail vss sg13_lv_nmos w=60u l=0.13u ng=24
XMD tail vss tail vss sg13_lv_nmos w=20u l=0.13u ng=8
* finger capacitance is no kit device, so it exists only in the extracted netlist
.ends neutcap_c22_w60
