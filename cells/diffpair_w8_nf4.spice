* diffpair_w8_nf4: written by farpaircells.cells.diffpair
* rows ABBA, a dummy finger at each row end
.subckt diffpair_w8_nf4 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
XMN dn gn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
XMD tail vss tail vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends diffpair_w8_nf4
