* neutcap_c30_w80: written by farpaircells.cells.neutcap
* neutcap_m2m3_w0p2_s0p21_n10_l6p6 on diffpair_w80_nf32, 28.38 fF stated for each capacitor, 32.69 um2 drawn for each
.subckt neutcap_c30_w80 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=80u l=0.13u ng=32
XMN dn gn tail vss sg13_lv_nmos w=80u l=0.13u ng=32
XMD tail vss tail vss sg13_lv_nmos w=20u l=0.13u ng=8
* finger capacitance is no kit device, so it exists only in the extracted netlist
.ends neutcap_c30_w80
