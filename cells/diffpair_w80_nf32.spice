* diffpair_w80_nf32: written by farpaircells.cells.diffpair
* rows ABABABAB / BABABABA / ABABABAB / BABABABA, a dummy finger at each row end
.subckt diffpair_w80_nf32 dp dn gp gn tail vss
XMP dp gp tail vss sg13_lv_nmos w=80u l=0.13u ng=32
XMN dn gn tail vss sg13_lv_nmos w=80u l=0.13u ng=32
XMD tail vss tail vss sg13_lv_nmos w=20u l=0.13u ng=8
.ends diffpair_w80_nf32
