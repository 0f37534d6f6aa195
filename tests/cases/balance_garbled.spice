* balance_garbled.spice: one capacitor value that is no number
.subckt pair dp dn gp gn tail vss
C1 dp gp 1f
C2 dn gn 1.0x2f
C3 dp gn 0.3f
C4 dn gp 0.3f
.ends pair
