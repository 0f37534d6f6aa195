* rppdarray_r300: written by farpaircells.cells.rppdarray
* rppd w=2u l=4.36u, 1 in series, 2 in parallel, row DABBAD
* 300.05 ohm stated for each resistor, 600.10 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_r300 a1 a2 b1 b2 vss
XA1 a1 a2 vss rppd w=2u l=4.36u b=0
XA2 a1 a2 vss rppd w=2u l=4.36u b=0
XB1 b1 b2 vss rppd w=2u l=4.36u b=0
XB2 b1 b2 vss rppd w=2u l=4.36u b=0
XD1 vss vss vss rppd w=2u l=4.36u b=0
XD2 vss vss vss rppd w=2u l=4.36u b=0
.ends rppdarray_r300
