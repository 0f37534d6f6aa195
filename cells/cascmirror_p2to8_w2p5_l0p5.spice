* cascmirror_p2to8_w2p5_l0p5: written by farpaircells.cells.cascmirror
* 1:4, rows BBABB / BBABB, a dummy finger at each row end
.subckt cascmirror_p2to8_w2p5_l0p5 iref iout vcas vdd
XM1 x1 iref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4
XC1 iref vcas x1 vdd sg13_lv_pmos w=10u l=0.5u ng=4
XM2 x2 iref vdd vdd sg13_lv_pmos w=40u l=0.5u ng=16
XC2 iout vcas x2 vdd sg13_lv_pmos w=40u l=0.5u ng=16
XD vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4
.ends cascmirror_p2to8_w2p5_l0p5
