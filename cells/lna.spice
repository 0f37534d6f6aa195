* lna: written by farpaircells.blocks.lna from design.toml, cdeg form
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

* rppdarray_w2_l9p135_s1_p2_r2: written by farpaircells.cells.rppdarray
* rppd w=2u l=9.135u, 1 in series, 2 in parallel, row DABBAD
* 609.50 ohm stated for each resistor, 1219.00 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w2_l9p135_s1_p2_r2 a1 a2 b1 b2 vss
XA1 a1 a2 vss rppd w=2u l=9.135u b=0
XA2 a1 a2 vss rppd w=2u l=9.135u b=0
XB1 b1 b2 vss rppd w=2u l=9.135u b=0
XB2 b1 b2 vss rppd w=2u l=9.135u b=0
XD1 vss vss vss rppd w=2u l=9.135u b=0
XD2 vss vss vss rppd w=2u l=9.135u b=0
.ends rppdarray_w2_l9p135_s1_p2_r2

* diffpair_w112_nf56: written by farpaircells.cells.diffpair
* rows ABABABABABABABABABABABABABAB / BABABABABABABABABABABABABABA, a dummy finger at each row end
.subckt diffpair_w112_nf56 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=112u l=0.13u ng=56
XMN dn gn tail vss sg13_lv_nmos w=112u l=0.13u ng=56
XMD tail vss tail vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends diffpair_w112_nf56

* rppdarray_w2_l6p29_s1_p2_r2: written by farpaircells.cells.rppdarray
* rppd w=2u l=6.29u, 1 in series, 2 in parallel, row DABBAD
* 425.13 ohm stated for each resistor, 850.25 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w2_l6p29_s1_p2_r2 a1 a2 b1 b2 vss
XA1 a1 a2 vss rppd w=2u l=6.29u b=0
XA2 a1 a2 vss rppd w=2u l=6.29u b=0
XB1 b1 b2 vss rppd w=2u l=6.29u b=0
XB2 b1 b2 vss rppd w=2u l=6.29u b=0
XD1 vss vss vss rppd w=2u l=6.29u b=0
XD2 vss vss vss rppd w=2u l=6.29u b=0
.ends rppdarray_w2_l6p29_s1_p2_r2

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

* diffpair_w48_nf16: written by farpaircells.cells.diffpair
* rows ABABABAB / BABABABA, a dummy finger at each row end
.subckt diffpair_w48_nf16 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=48u l=0.13u ng=16
XMN dn gn tail vss sg13_lv_nmos w=48u l=0.13u ng=16
XMD tail vss tail vss sg13_lv_nmos w=12u l=0.13u ng=4
.ends diffpair_w48_nf16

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

* rppdarray_w2_l0p965_s1_p4_r2: written by farpaircells.cells.rppdarray
* rppd w=2u l=0.965u, 1 in series, 4 in parallel, row DABBAABBAD
* 40.02 ohm stated for each resistor, 160.07 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w2_l0p965_s1_p4_r2 a1 a2 b1 b2 vss
XA1 a1 a2 vss rppd w=2u l=0.965u b=0
XA2 a1 a2 vss rppd w=2u l=0.965u b=0
XA3 a1 a2 vss rppd w=2u l=0.965u b=0
XA4 a1 a2 vss rppd w=2u l=0.965u b=0
XB1 b1 b2 vss rppd w=2u l=0.965u b=0
XB2 b1 b2 vss rppd w=2u l=0.965u b=0
XB3 b1 b2 vss rppd w=2u l=0.965u b=0
XB4 b1 b2 vss rppd w=2u l=0.965u b=0
XD1 vss vss vss rppd w=2u l=0.965u b=0
XD2 vss vss vss rppd w=2u l=0.965u b=0
.ends rppdarray_w2_l0p965_s1_p4_r2

* rppdarray_w2_l8p295_s1_p2_r2: written by farpaircells.cells.rppdarray
* rppd w=2u l=8.295u, 1 in series, 2 in parallel, row DABBAD
* 555.06 ohm stated for each resistor, 1110.12 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_w2_l8p295_s1_p2_r2 a1 a2 b1 b2 vss
XA1 a1 a2 vss rppd w=2u l=8.295u b=0
XA2 a1 a2 vss rppd w=2u l=8.295u b=0
XB1 b1 b2 vss rppd w=2u l=8.295u b=0
XB2 b1 b2 vss rppd w=2u l=8.295u b=0
XD1 vss vss vss rppd w=2u l=8.295u b=0
XD2 vss vss vss rppd w=2u l=8.295u b=0
.ends rppdarray_w2_l8p295_s1_p2_r2

.subckt lna inp inn outp outn ibn vcn vdd vss
* gate-bias replica: an nmos cascmirror 1:2 at the pairs' length, its
* output tied to its input, so that all three units are one diode on ibr
XM ibr ibr vcn vss cascmirror_n1to2_w2p1_l0p13
* stage 2's gates sit on ibn, one degeneration drop over the replica;
* both resistors of the pair in parallel
XRSH ibn ibr ibn ibr vss rppdarray_w2_l9p135_s1_p2_r2

* stage 1, grounded sources
XS1 o1p o1n inp inn vss vss diffpair_w112_nf56
XL1 vdd o1p vdd o1n vss rppdarray_w2_l6p29_s1_p2_r2
XB1 ibr inp ibr inn vss rppdarray_w2_l19p02_s2_p1_r2

* coupling, 1180 fF each side, the bottom plate (second terminal)
* on the stage-1 drain, where the extraction allowance counts it
XK1 g2p o1p cap_cmim w=28u l=28u
XK2 g2n o1n cap_cmim w=28u l=28u

* stage 2, sources apart on rppd to vss, joined by cap_cmim
XB2 ibn g2p ibn g2n vss rppdarray_w2_l38p305_s2_p1_r2
XS2P outp outp g2p g2p s2p vss diffpair_w48_nf16
XS2N outn outn g2n g2n s2n vss diffpair_w48_nf16
XR2 s2p vss s2n vss vss rppdarray_w2_l0p965_s1_p4_r2
* 4306 fF between the sources in two halves, anti-parallel, so
* that each source carries one bottom plate (Metal5, the second terminal)
XCDN s2p s2n cap_cmim w=53.5u l=26.75u
XCDP s2n s2p cap_cmim w=53.5u l=26.75u
XL2 vdd outp vdd outn vss rppdarray_w2_l8p295_s1_p2_r2
.ends lna
