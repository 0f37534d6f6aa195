* diffpair_w60_nf24: written by farpaircells.cells.diffpair
* rows ABABAB / BABABA / ABABAB / BABABA, a dummy finger at each row end
.subckt diffpair_w60_nf24 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=60u l=0.13u ng=24
XMN dn gn tail vss sg13_lv_nmos w=60u l=0.13u ng=24
XMD tail vss tail vss sg13_lv_nmos w=20u l=0.13u ng=8
.ends diffpair_w60_nf24
