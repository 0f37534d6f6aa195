* cgm_bias: written by farpaircells.blocks.cgm_bias from design.toml, ncap form
* rs 5250 ohm, k = 4

* rppdarray_w1_l20p045_s1_p1_r1: written by farpaircells.cells.rppdarray
* rppd w=1u l=20.045u, 1 in series, 1 in parallel, row DAD
* 5250.62 ohm stated for each resistor, 5250.62 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w1_l20p045_s1_p1_r1 a1 a2 vss
XA1 a1 a2 vss rppd w=1u l=20.045u b=0
XD1 vss vss vss rppd w=1u l=20.045u b=0
XD2 vss vss vss rppd w=1u l=20.045u b=0
.ends rppdarray_w1_l20p045_s1_p1_r1

* rppdarray_w1_l21p01_s3_p1_r1: written by farpaircells.cells.rppdarray
* rppd w=1u l=21.01u, 3 in series, 1 in parallel, row DAAAD
* 16500.06 ohm stated for each resistor, 5500.02 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w1_l21p01_s3_p1_r1 a1 a2 vss
XA1 a1 na1 vss rppd w=1u l=21.01u b=0
XA2 na1 na2 vss rppd w=1u l=21.01u b=0
XA3 na2 a2 vss rppd w=1u l=21.01u b=0
XD1 vss vss vss rppd w=1u l=21.01u b=0
XD2 vss vss vss rppd w=1u l=21.01u b=0
.ends rppdarray_w1_l21p01_s3_p1_r1

.subckt cgm_bias ibn vcn vdd vss
* core: XN1 diode through its cascode, XN2 k times wider over rs
XP1 n1 pg vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XP2 pg pg vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XC1 n1 vcn x1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XN1 x1 n1 vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1
XC2 pg vcn x2 vss sg13_lv_nmos w=10u l=0.13u ng=4
XN2 x2 n1 s2 vss sg13_lv_nmos w=5u l=0.13u ng=2
XRS s2 vss vss rppdarray_w1_l20p045_s1_p1_r1

* nmos cascode gate: one diode over a resistor drop
XP3 vcn pg vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XN3 vcn vcn r3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XR3 r3 vss vss rppdarray_w1_l21p01_s3_p1_r1

* feed of the block's replica and sink mirrors
XP4 ibn pg vdd vdd sg13_lv_pmos w=1360u l=1u ng=136

* dummy gates at both ends of every row of the pmos array
XPD vdd vdd vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* start-up: XS1 pulls pg down until XS3 sees vcn rise
* XS1 sinks to vss and not into n1, because with the cascodes off
* n1 takes no current. XS3 senses vcn, not n1, because n1 drifts up
* to 0.4 V during a ramp and would release the start-up too early.
XS1 pg st vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XS2 st vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
XS3 st vcn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cgm_bias
