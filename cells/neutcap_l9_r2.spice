* neutcap_l9_r2: written by farpaircells.cells.neutcap
* neutcap_m2m3_w0p2_s0p28_n10_l6 alone, 18.39 fF stated for each capacitor, 35.23 um2 drawn for each
.subckt neutcap_l9_r2 dp dn gp gn d g s vss
* fixture nmos of the guard ring's test cells, apart from the capacitor
XM1 d g s vss sg13_lv_nmos w=1u l=0.13u ng=1
* finger capacitance is no kit device, so it exists only in the extracted netlist
.ends neutcap_l9_r2
