* rppdarray_r5k: written by farpaircells.cells.rppdarray
* rppd w=2u l=9.375u, 4 in series, 1 in parallel, row DABBAABBAD
* 5000.42 ohm stated for each resistor, 1250.10 ohm each unit, at 260 ohm/sq (typ)
.subckt rppdarray_r5k a1 a2 b1 b2 vss
XA1 a1 na1 vss rppd w=2u l=9.375u b=0
XA2 na1 na2 vss rppd w=2u l=9.375u b=0
XA3 na2 na3 vss rppd w=2u l=9.375u b=0
XA4 na3 a2 vss rppd w=2u l=9.375u b=0
XB1 b1 nb1 vss rppd w=2u l=9.375u b=0
XB2 nb1 nb2 vss rppd w=2u l=9.375u b=0
XB3 nb2 nb3 vss rppd w=2u l=9.375u b=0
XB4 nb3 b2 vss rppd w=2u l=9.375u b=0
XD1 vss vss vss rppd w=2u l=9.375u b=0
XD2 vss vss vss rppd w=2u l=9.375u b=0
.ends rppdarray_r5k
