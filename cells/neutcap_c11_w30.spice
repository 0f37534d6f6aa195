* neutcap_c11_w30: written by farpaircells.cells.neutcap
* neutcap_m2m3_w0p2_s0p21_n6_l4p2 on diffpair_w30_nf12, 10.35 fF stated for each capacitor, 13.83 um2 drawn for each
.subckt neutcap_c11_w30 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=30u l=0.13u ng=12
XMN dn gn tail vss sg13_lv_nmos w=30u l=0.13u ng=12
XMD tail vss tail vss sg13_lv_nmos w=10u l=0.13u ng=4
* finger capacitance is no kit device, so it exists only in the extracted netlist
.ends neutcap_c11_w30
