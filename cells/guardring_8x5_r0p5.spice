* guardring_8x5_r0p5: written by farpaircells.cells.guardring
* fixture nmos inside the ring, bulk on the ring's net
.subckt guardring_8x5_r0p5 d g s vss
XM1 d g s vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends guardring_8x5_r0p5
