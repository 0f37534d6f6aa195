* diffpair_w16_nf8: written by farpaircells.cells.diffpair
* rows ABAB / BABA, a dummy finger at each row end
.subckt diffpair_w16_nf8 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=16u l=0.13u ng=8
XMN dn gn tail vss sg13_lv_nmos w=16u l=0.13u ng=8
XMD tail vss tail vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends diffpair_w16_nf8
