* lna: written by farpaircells.blocks.lna from design.toml, ncap form
* The neutralization capacitors are coupling capacitance of the layout
* and have no element here.

* cascmirror_n1to2_w2p1_l0p13: written by farpaircells.cells.cascmirror
* 1:2, rows BAB, a dummy finger at each row end
.subckt cascmirror_n1to2_w2p1_l0p13 iref iout vcas vss
XM1 x1 iref vss vss sg13_lv_nmos w=4.2u l=0.13u ng=2
XC1 iref vcas x1 vss sg13_lv_nmos w=4.2u l=0.13u ng=2
XM2 x2 iref vss vss sg13_lv_nmos w=8.4u l=0.13u ng=4
XC2 iout vcas x2 vss sg13_lv_nmos w=8.4u l=0.13u ng=4
XD vss vss vss vss sg13_lv_nmos w=4.2u l=0.13u ng=2
.ends cascmirror_n1to2_w2p1_l0p13

* diffpair_w40_nf16: written by farpaircells.cells.diffpair
* rows ABABABAB / BABABABA, a dummy finger at each row end
.subckt diffpair_w40_nf16 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=40u l=0.13u ng=16
XMN dn gn tail vss sg13_lv_nmos w=40u l=0.13u ng=16
XMD tail vss tail vss sg13_lv_nmos w=10u l=0.13u ng=4
.ends diffpair_w40_nf16

* rppdarray_w2_l4p82_s1_p2_r2: written by farpaircells.cells.rppdarray
* rppd w=2u l=4.82u, 1 in series, 2 in parallel, row DABBAD
* 329.86 ohm stated for each resistor, 659.73 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w2_l4p82_s1_p2_r2 a1 a2 b1 b2 vss
XA1 a1 a2 vss rppd w=2u l=4.82u b=0
XA2 a1 a2 vss rppd w=2u l=4.82u b=0
XB1 b1 b2 vss rppd w=2u l=4.82u b=0
XB2 b1 b2 vss rppd w=2u l=4.82u b=0
XD1 vss vss vss rppd w=2u l=4.82u b=0
XD2 vss vss vss rppd w=2u l=4.82u b=0
.ends rppdarray_w2_l4p82_s1_p2_r2

* rppdarray_w2_l19p02_s2_p1_r2: written by farpaircells.cells.rppdarray
* rppd w=2u l=19.02u, 2 in series, 1 in parallel, row DABBAD
* 5000.41 ohm stated for each resistor, 2500.20 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w2_l19p02_s2_p1_r2 a1 a2 b1 b2 vss
XA1 a1 na1 vss rppd w=2u l=19.02u b=0
XA2 na1 a2 vss rppd w=2u l=19.02u b=0
XB1 b1 nb1 vss rppd w=2u l=19.02u b=0
XB2 nb1 b2 vss rppd w=2u l=19.02u b=0
XD1 vss vss vss rppd w=2u l=19.02u b=0
XD2 vss vss vss rppd w=2u l=19.02u b=0
.ends rppdarray_w2_l19p02_s2_p1_r2

* rppdarray_w2_l38p305_s2_p1_r2: written by farpaircells.cells.rppdarray
* rppd w=2u l=38.305u, 2 in series, 1 in parallel, row DABBAD
* 9999.51 ohm stated for each resistor, 4999.76 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w2_l38p305_s2_p1_r2 a1 a2 b1 b2 vss
XA1 a1 na1 vss rppd w=2u l=38.305u b=0
XA2 na1 a2 vss rppd w=2u l=38.305u b=0
XB1 b1 nb1 vss rppd w=2u l=38.305u b=0
XB2 nb1 b2 vss rppd w=2u l=38.305u b=0
XD1 vss vss vss rppd w=2u l=38.305u b=0
XD2 vss vss vss rppd w=2u l=38.305u b=0
.ends rppdarray_w2_l38p305_s2_p1_r2

* diffpair_w72_nf24: written by farpaircells.cells.diffpair
* rows ABABAB / BABABA / ABABAB / BABABA, a dummy finger at each row end
.subckt diffpair_w72_nf24 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=72u l=0.13u ng=24
XMN dn gn tail vss sg13_lv_nmos w=72u l=0.13u ng=24
XMD tail vss tail vss sg13_lv_nmos w=24u l=0.13u ng=8
.ends diffpair_w72_nf24

* rppdarray_w2_l4p36_s1_p4_r2: written by farpaircells.cells.rppdarray
* rppd w=2u l=4.36u, 1 in series, 4 in parallel, row DABBAABBAD
* 150.03 ohm stated for each resistor, 600.10 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w2_l4p36_s1_p4_r2 a1 a2 b1 b2 vss
XA1 a1 a2 vss rppd w=2u l=4.36u b=0
XA2 a1 a2 vss rppd w=2u l=4.36u b=0
XA3 a1 a2 vss rppd w=2u l=4.36u b=0
XA4 a1 a2 vss rppd w=2u l=4.36u b=0
XB1 b1 b2 vss rppd w=2u l=4.36u b=0
XB2 b1 b2 vss rppd w=2u l=4.36u b=0
XB3 b1 b2 vss rppd w=2u l=4.36u b=0
XB4 b1 b2 vss rppd w=2u l=4.36u b=0
XD1 vss vss vss rppd w=2u l=4.36u b=0
XD2 vss vss vss rppd w=2u l=4.36u b=0
.ends rppdarray_w2_l4p36_s1_p4_r2

* diffpair_w12_nf8: written by farpaircells.cells.diffpair
* rows ABBAABBA, a dummy finger at each row end
.subckt diffpair_w12_nf8 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=12u l=0.13u ng=8
XMN dn gn tail vss sg13_lv_nmos w=12u l=0.13u ng=8
XMD tail vss tail vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends diffpair_w12_nf8

.subckt lna inp inn outp outn ibn vcn vdd vss
* gate-bias replica: an nmos cascmirror 1:2 at the pairs' length, its
* output tied to its input, so that all three units are one diode on ibn
XM ibn ibn vcn vss cascmirror_n1to2_w2p1_l0p13

* stage 1, grounded sources
XS1 o1p o1n inp inn vss vss diffpair_w40_nf16
XL1 vdd o1p vdd o1n vss rppdarray_w2_l4p82_s1_p2_r2
XB1 ibn inp ibn inn vss rppdarray_w2_l19p02_s2_p1_r2

* coupling, 1018 fF each side, the bottom plate (second terminal)
* on the stage-1 drain, where the extraction allowance counts it
XK1 g2p o1p cap_cmim w=26u l=26u
XK2 g2n o1n cap_cmim w=26u l=26u

* stage 2, grounded sources
XB2 ibn g2p ibn g2n vss rppdarray_w2_l38p305_s2_p1_r2
XS2 outp outn g2p g2n vss vss diffpair_w72_nf24
XL2 vdd outp vdd outn vss rppdarray_w2_l4p36_s1_p4_r2

* negative-capacitance pair, each device both halves of one diffpair
XX1 o1p o1p gxp gxp sxp vss diffpair_w12_nf8
XX2 o1n o1n gxn gxn sxn vss diffpair_w12_nf8
* gates from the opposite load node through 489 fF, biased from vdd
XG1 o1n gxp cap_cmim w=18u l=18u
XG2 o1p gxn cap_cmim w=18u l=18u
XBX vdd gxp vdd gxn vss rppdarray_w2_l38p305_s2_p1_r2
* 797 fF between the sources
XCX sxp sxn cap_cmim w=23u l=23u

* source sinks, their inputs on the replica's node
XMX1 ibn sxp vcn vss cascmirror_n1to2_w2p1_l0p13
XMX2 ibn sxn vcn vss cascmirror_n1to2_w2p1_l0p13
.ends lna
