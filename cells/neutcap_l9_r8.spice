* neutcap_l9_r8: written by farpaircells.cells.neutcap
* neutcap_m1m2_w0p3_s0p28_n14_l6 alone, 24.31 fF stated for each capacitor, 59.00 um2 drawn for each
.subckt neutcap_l9_r8 dp dn gp gn d g s vss
* fixture nmos of the guard ring's test cells, apart from the capacitor
XM1 d g s vss sg13_lv_nmos w=1u l=0.13u ng=1
* finger capacitance is no kit device, so it exists only in the extracted netlist
.ends neutcap_l9_r8
