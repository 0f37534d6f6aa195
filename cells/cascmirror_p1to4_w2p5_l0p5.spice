* cascmirror_p1to4_w2p5_l0p5: written by farpaircells.cells.cascmirror
* 1:4, rows BBABB, a dummy finger at each row end
.subckt cascmirror_p1to4_w2p5_l0p5 iref iout vcas vdd
XM1 x1 iref vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2
XC1 iref vcas x1 vdd sg13_lv_pmos w=5u l=0.5u ng=2
XM2 x2 iref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=8
XC2 iout vcas x2 vdd sg13_lv_pmos w=20u l=0.5u ng=8
XD vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2
.ends cascmirror_p1to4_w2p5_l0p5
