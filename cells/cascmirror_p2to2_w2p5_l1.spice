* cascmirror_p2to2_w2p5_l1: written by farpaircells.cells.cascmirror
* 1:1, rows BAAB, a dummy finger at each row end
.subckt cascmirror_p2to2_w2p5_l1 iref iout vcas vdd
XM1 x1 iref vdd vdd sg13_lv_pmos w=10u l=1u ng=4
XC1 iref vcas x1 vdd sg13_lv_pmos w=10u l=1u ng=4
XM2 x2 iref vdd vdd sg13_lv_pmos w=10u l=1u ng=4
XC2 iout vcas x2 vdd sg13_lv_pmos w=10u l=1u ng=4
XD vdd vdd vdd vdd sg13_lv_pmos w=5u l=1u ng=2
.ends cascmirror_p2to2_w2p5_l1
