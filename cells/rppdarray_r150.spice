* rppdarray_r150: written by farpaircells.cells.rppdarray
* rppd w=2u l=4.36u, 1 in series, 4 in parallel, row DABBAABBAD
* 150.03 ohm stated for each resistor, 600.10 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_r150 a1 a2 b1 b2 vss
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
.ends rppdarray_r150
