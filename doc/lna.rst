==============================
lna and cgm_bias datasheet
==============================

1 Design
========

1.1 Circuit
-----------

``lna`` is a two-stage differential common-source amplifier of
``sg13_lv_nmos`` at L = 0.13 um for a 1.2 V supply. Each stage is one
``diffpair`` with grounded sources and ``rppdarray`` loads to vdd, except
stage 2 of the ``cdeg`` form (section 1.2). Stage 1
drives the stage-2 gates through ``cap_cmim`` coupling capacitors, and the
stage-2 gates have their own rppd bias, so the two stages keep separate
operating points. The stage-2 drains are the outputs.

Both stages take their gate bias from one replica: an nmos ``cascmirror``
1:2 at L = 0.13 um whose output is tied to its input, so that its three
units form one cascoded diode on the pin ``ibn``. ``cgm_bias`` feeds that
diode with a current, and the voltage it settles at is the gate bias of
both pairs, taken through rppd resistors of 5 kohm to the inputs and
10 kohm to the stage-2 gates. The pairs therefore run at a current density
set by the reference, with no tail and no device under their sources. This
keeps the drain side of each stage at one load drop under vdd and the gate
side at one Vgs over ground, which is the trade of the design plan's
section 3 for a 1.14 V supply.

The neutralization capacitors are coupling capacitance of the layout and
have no element in the schematic, so the schematic runs un-neutralized
until the layout exists, and every table of this datasheet is taken
without Cn. Neutralization of the core block gives the chosen Cn of each
stage and the figures of the block with it, from study netlists that hold
the capacitors as ideal elements.

1.2 Forms
---------

design.toml selects one of three forms, and ``make gds`` writes all
three.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - form
     - difference
     - files
   * - ``plain``
     - rppd only
     - cells/lna.spice and cells/cgm_bias.spice while selected, else
       cells/lna_plain.spice and cells/cgm_bias_plain.spice
   * - ``ncap``
     - rppd and a negative-capacitance pair on the stage-1 loads
     - cells/lna.spice and cells/cgm_bias.spice while selected, else
       cells/lna_ncap.spice and cells/cgm_bias_ncap.spice
   * - ``cdeg``
     - stage 2's sources apart, on rppd to vss and joined by a
       ``cap_cmim``
     - cells/lna.spice and cells/cgm_bias.spice while selected, else
       cells/lna_cdeg.spice and cells/cgm_bias_cdeg.spice

The ``cdeg`` form is selected, as the sizing study chose it (Sizing study
of the core block, sections 4 and 5). Each side of its stage 2 is one
``diffpair`` with both halves in parallel, its source on an rppd
resistor Rs to vss, and a capacitor joins the two sources, so that the
stage is degenerated at low frequency and not above the zero of Rs and
that capacitor. The capacitor is two ``cap_cmim`` of half the area in
anti-parallel, each with its bottom plate (Metal5) on one source, so that
both sources carry the same bottom-plate parasitic in the layout and the
kit's LVS, which neither swaps a MIM's terminals nor merges two MIMs of
opposite orientation (design review D1), finds the same two devices in
the schematic. A
square of side a is written as two halves of a by a/2, so a must be a
multiple of 10 nm and each half must meet Mim.a (1.14 um) and Mim.g
(5625 um2). The replica's diode sits on an internal node ``ibr``
under a shift resistor from ``ibn`` of Rs W2 / 12.6 um, W2 being the
width of a side and 12.6 um the replica's three units, so that the feed
drops across it what a side's current drops across Rs. The stage-2 gates
are biased from ``ibn`` and the stage-1 gates from ``ibr``, and both
stages run at the replica's current density. Stage 1 is that of the
``plain`` form.

In the ``ncap`` form each stage-1 load node
carries one device of a cross-coupled pair. Each device is one
``diffpair`` with both halves in parallel, so that the two devices have
separate sources, and each source is fed by an nmos ``cascmirror`` sink
whose input shares the replica's node. A ``cap_cmim`` between the two
sources sets the negative capacitance of about -2 Cx. The gates are
coupled from the opposite load node through ``cap_cmim`` and biased from
vdd through rppd, which lifts the sources to about vdd - Vgs so that the
sinks fit (design review R20). With its sources apart the pair has no gain
at DC and cannot latch.

1.3 Bias reference
------------------

``cgm_bias`` is a cascoded beta multiplier. Its diode device XN1 has the
pairs' length, and the device XN2 is four times wider over the rppd
resistor rs, so that gm of XN1 follows 1/rs. XN1 and the replica's units
run at about 16 uA/um at tt with 0.26 to 0.30 V on their drains. The
pairs sit at the replica's gate voltage with 0.75 to 0.9 V on their
drains and carry 22.8 uA/um (stage 1) and 25.8 uA/um (stage 2) at tt,
because at L = 0.13 um the current rises with the drain voltage. gm RL of
each stage follows a ratio of rppd resistors over the corners to within
the spread of section 5. The nmos cascode gate vcn comes from one diode
over an rppd drop of about 0.27 V (design review R21). A pmos output XP4 copies the core current
into ``ibn``. The start-up device XS1 pulls the pmos gates down while the
core is off and is released by XS3 once vcn rises. XS1 sinks to ground
and not into n1, because with the cascodes still off n1 takes no current.
XS3 senses vcn and not n1, because n1 drifts up to about 0.4 V during a
supply ramp, enough for XS3 to hold the start-up off while the core is
still off. The pull-up XS2 carries 0.24 uA at most (ff_cold), under the
1 uA floor of the headroom row.

2 Ports
=======

The ports of ``lna`` are listed below with their DC voltages from the dc
bench at tt and their range over the eight corners (section 5 names the
run). ``cgm_bias`` has the ports ``ibn``, ``vcn``, ``vdd`` and ``vss``,
wired to the same nets.

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 18 44

   * - pin
     - direction
     - DC at tt (V)
     - DC range (V)
     - use
   * - inp, inn
     - input
     - 0.596
     - 0.559 to 0.663
     - signal input, biased through 5 kohm from ``ibn``, needs an
       external DC block
   * - outp, outn
     - output
     - 0.922
     - 0.855 to 0.998
     - signal output, in phase with inp and inn, needs an external DC
       block
   * - ibn
     - input
     - 0.596
     - 0.559 to 0.663
     - bias current from ``cgm_bias``, 200 uA at tt in the ``plain``
       form and 339 uA in the ``ncap`` form
   * - vcn
     - input
     - 0.867
     - 0.807 to 0.931
     - nmos cascode gate from ``cgm_bias``
   * - vdd
     - supply
     - 1.20
     - 1.14 to 1.26
     - supply
   * - vss
     - ground
     - 0
     - 0
     - ground and substrate

All four signal pins carry DC and must be blocked externally. The dc bench
runs through 10 nF blocks to 50 ohm per side, as a balun with a grounded
centre tap would load the block, and every figure of section 5 was taken
so.

3 Hand budget
=============

Together the two stages must give a voltage gain A1 A2 of at least 2.506
for 14 dB of S21 between 50 ohm per side. Stage 2 drives the port
directly and needs much gm2 for little gain, and that gm2 brings a Miller
input capacitance onto the stage-1 drains, where B3 allows a pole no lower
than 2 GHz. The budget finds the split of gain between the stages that meets
both with the least current at each corner, and the tt current that this
asks of the bias reference.

3.1 Method
----------

With high-impedance inputs, the differential S21 between 100 ohm ports
is 2 A1 A2, with A1 = gm1 (RL1 || ro1) and A2 = gm2 (RL2 || 50 || ro2).
The output resistance of both stages is included.

The device figures come from an ngspice operating point of one
``sg13_lv_nmos`` (L = 0.13 um, W = 10 um, 4 fingers) in the corner's
section of cornerMOSlv.lib and at its temperature. Its drain is held at
0.8 V and its gate is servoed until the device carries the pair density J
of the corner. The figures are defined per um of width from the PSP
operating-point parameters as follows.

======  =========================  =====
figure  definition                 unit
======  =========================  =====
g       gm / W                     mS/um
go      gds / W                    uS/um
cin     (cgg + cgsol + cgdol) / W  fF/um
cgd     (cgd + cgdol) / W          fF/um
cd      (cjd + cgdol) / W          fF/um
======  =========================  =====

For a chosen A2 and RL2, stage 2 needs the following, where Cin2 takes the
Miller capacitance of the un-neutralized schematic:

- gm2 = A2 (1/RL2 + 1/50) / (1 - A2 go / g)
- W2 = gm2 / g
- Cin2 = W2 (cin + A2 cgd)

Stage 1 must then give A1 = 2.506 / A2 with its pole at f = 2 GHz over
C1 = Cin2 + W1 cd. With w = 2 pi f this gives:

- W1 = A1 w Cin2 / (g - A1 w cd)
- R1 = 1 / (w C1), and 1/RL1 = 1/R1 - go W1

A point is feasible only where g exceeds A1 w cd and both A1 and A2 stay
under g/go.
Where it is not, the script prints the figure that fails in place of the
row. The current at a corner is I = 2 J (W1 + W2) + 0.26 mA k, in which
the second term is the reference and the gate-bias replica, and the tt
current that the corner asks for is I_tt = I / k.

Every point must also leave both drains at 0.8 V or above, after the load
drop J W RL from the corner's own supply, because the device figures were
taken at that drain voltage. Without this bound the least current falls on
the border of the grid at every corner, with RL1 of 1.8 to 2.3 kohm that
drops 1.2 to 1.6 V (``--supply 3``, where no drain reaches the bound).

A2 is swept from 0.30 to 1.50 in steps of 0.01 and RL2 from 75 to 400 ohm
in steps of 5 ohm, and the point of least current is kept at each corner.
No pick lies on the border of the grid. The budget closes if the largest
I_tt over the four corners, tt included, times k(ss_hot_rlow) is at most
8 mA, which is B1 at its own corner.

The budget rests on these simplifications:

- The gain is taken at low frequency, and the 0.97 dB that a pole at
  2 GHz takes from S21 at 1 GHz is not counted against B2.
- Each corner is sized on its own, so the largest I_tt is a lower bound on
  the current of one design that serves all four corners.
- Stage 2 runs at the stage-1 density J, because the reference sets the
  density of every pair.
- The rppd corner enters only through k, and the device figures depend on
  the MOS section and the temperature alone.
- J and k were measured at 1.2 V and are used unchanged at the 1.14 V and
  1.26 V corners.

3.2 Corners and inputs
----------------------

The budget is taken at the corners that bind B1 to B3, with tt as a
reference line. J and the supply-current ratio k = I(corner) / I(tt) at
1.2 V were measured by the dc bench (benches/lna_dc.sp) on the plain form
of the schematic at commit eec815d (section 5). On that schematic the
block and its reference draw 6.52 mA at tt, of which 0.26 mA is the
reference and the gate-bias replica and the rest the two pairs. The inputs of each corner are given below.

=============  ===  =====  =========  =======  =========  =====
corner         MOS  rppd   temp (C)   vdd (V)  J (uA/um)  k
=============  ===  =====  =========  =======  =========  =====
ss_hot_rlow    ss   bcs           85     1.14      25.55  1.159
ff_cold_rhigh  ff   wcs          -40     1.26      19.87  0.844
ss_hot         ss   wcs           85     1.14      20.47  0.931
tt             tt   typ           27     1.20      22.75  1.000
=============  ===  =====  =========  =======  =========  =====

3.3 Device figures
------------------

The device figures below were printed by ``PYTHONPATH=src
build/venv/bin/python -m farpaircells.study.budget --devices`` at commit
4bf1bf9. J is the measured device's own density, which lies within 0.4 %
of the input. The cgd of this 10 um, 4-finger device lies above the NMOS
Miller capacitance of the process specification (0.32 to 0.40 fF/um) at
every corner. The block's devices have more fingers and read about 10 %
lower (section 7.6).

=============  =========  =======  =======  =======  =======  =======  =========
corner         J          g        go       cin      cgd      cd       vdsat (V)
               (uA/um)    (mS/um)  (uS/um)  (fF/um)  (fF/um)  (fF/um)
=============  =========  =======  =======  =======  =======  =======  =========
ss_hot_rlow        25.56   0.2259    11.20    1.247    0.431    0.622      0.199
ff_cold_rhigh      19.89   0.2188     9.07    1.351    0.461    0.618      0.167
ss_hot             20.54   0.1957     9.85    1.227    0.430    0.621      0.188
tt                 22.79   0.2237    10.57    1.286    0.445    0.619      0.185
=============  =========  =======  =======  =======  =======  =======  =========

3.4 Budget per corner
---------------------

The least-current point of each corner below was printed by
``PYTHONPATH=src build/venv/bin/python -m farpaircells.study.budget`` at
commit 4bf1bf9, with each corner's own supply in the drain bound. f1 is
2 GHz at every corner by construction. Every pick leaves both drains
between 0.801 and 0.809 V, which shows that the drain bound sets the
loads at all four corners.

=============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
corner         A1     A2     RL1    RL2    W1     W2     Cin2   C1     f1     I      I_tt
                             (ohm)  (ohm)  (um)   (um)   (fF)   (fF)   (GHz)  (mA)   (mA)
=============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
ss_hot_rlow    2.610   0.96  367.5     95   36.1  136.2  226.2  248.7   2.00  9.108  7.859
ff_cold_rhigh  4.177   0.60  786.2    360   29.4   64.1  104.3  122.4   2.00  3.932  4.659
ss_hot         2.784   0.90  373.7    120   44.3  136.5  220.2  247.6   2.00  7.642  8.208
tt             3.297   0.76  580.3    195   30.1   88.5  143.8  162.4   2.00  5.657  5.657
=============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

3.5 Result
----------

The budget does not close. ss_hot asks 8.208 mA at tt, and the reference
raises this by k(ss_hot_rlow) = 1.159 to 9.513 mA at the B1 corner, which
is 1.513 mA over B1. ss_hot sets the figure because it has the lowest g
(0.196 mS/um), with only 0.34 V for each load drop.

The closing figure depends on the supply in the drain bound, as the table
below shows. The second row holds every corner at 1.2 V (``--supply
1.2``), which leaves 0.4 V for each load drop.

======================  =================  ======  ===========================  ==============
drain bound             largest I_tt (mA)  corner  at k(ss_hot_rlow) (mA)       B1 (8 mA)
======================  =================  ======  ===========================  ==============
own supply of corner                8.208  ss_hot                        9.513  does not close
1.2 V at every corner               6.709  ss_hot                        7.776  closes
======================  =================  ======  ===========================  ==============

The first row applies, because B2 and B3 must hold at 1.14 V at ss_hot
and ss_hot_rlow. The 0.8 V bound is the bias of the device figures
rather than a limit of the device, whose vdsat is under 0.2 V, and a lower
drain voltage needs device figures taken at that voltage.

The budget leaves out second poles (the stage-2 output pole among them),
the divider of the coupling capacitor against Cin2, wiring capacitance,
neutralization and noise.

The sizes of section 4 keep the design plan's first numbers (60 and
80 um at 1.2 and 1.8 mA a side) nearly unscaled, at 56 and 72 um and
6.52 mA at tt with the reference. The plan's tt figure of about 5.5 mA
allowed for a reference that raises its current by up to 1.42 at
ss_hot_rlow. ``cgm_bias`` raises it by 1.16, and B1 reads 7.55 mA there,
so the current that B1 leaves is spent on gain. Even so, 6.52 mA is under
the 8.2 mA that 14 dB at ss_hot asks for, and the plain form cannot meet
B2 at every corner on this budget. The negative-capacitance form and the
levers of the design plan's section 7 are the way past it, and the sizing
study judges them with the S-parameter bench.

4 Devices
=========

4.1 Plain form
--------------

The instances of the ``plain`` form are listed below. Resistors are
stated at the typical sheet and capacitors at the typical area
capacitance.

.. list-table::
   :header-rows: 1
   :widths: 12 34 30 24

   * - instance
     - cell
     - size
     - use
   * - XM
     - cascmirror_n1to2_w2p1_l0p13
     - 3 units of 4.2 um, L 0.13 um
     - gate-bias replica
   * - XS1
     - diffpair_w56_nf28
     - 56 um a side, 28 fingers
     - stage-1 pair
   * - XL1
     - rppdarray_w2_l4p36_s1_p2_r2
     - 300 ohm a side
     - stage-1 loads
   * - XB1
     - rppdarray_w2_l19p02_s2_p1_r2
     - 5.0 kohm a side
     - input bias
   * - XK1, XK2
     - cap_cmim
     - 26 x 26 um, 1.02 pF
     - coupling
   * - XB2
     - rppdarray_w2_l38p305_s2_p1_r2
     - 10.0 kohm a side
     - stage-2 gate bias
   * - XS2
     - diffpair_w72_nf24
     - 72 um a side, 24 fingers
     - stage-2 pair
   * - XL2
     - rppdarray_w2_l4p36_s1_p4_r2
     - 150 ohm a side
     - stage-2 loads

4.2 Negative-capacitance form
-----------------------------

The ``ncap`` form changes stage 1 and adds the instances below. Stage 1
is diffpair_w40_nf16 (40 um a side) with 330 ohm loads
(rppdarray_w2_l4p82_s1_p2_r2). Stage 2, the replica and the bias
resistors are those of the ``plain`` form.

.. list-table::
   :header-rows: 1
   :widths: 12 34 30 24

   * - instance
     - cell
     - size
     - use
   * - XX1, XX2
     - diffpair_w12_nf8
     - both halves, 24 um a device
     - cross-coupled pair
   * - XG1, XG2
     - cap_cmim
     - 18 x 18 um, 489 fF
     - gate coupling
   * - XBX
     - rppdarray_w2_l38p305_s2_p1_r2
     - 10.0 kohm a side
     - gate bias from vdd
   * - XCX
     - cap_cmim
     - 23 x 23 um, 797 fF
     - Cx between the sources
   * - XMX1, XMX2
     - cascmirror_n1to2_w2p1_l0p13
     - 1:2, L 0.13 um
     - source sinks

4.3 Bias reference
------------------

The devices of ``cgm_bias`` in the ``cdeg`` form are listed below. The
nmos devices are ``sg13_lv_nmos`` and the pmos devices ``sg13_lv_pmos``.
The resistors are ``rppdarray`` cells of 1 um wide units, and the pmos
mirror is drawn in fingers of 10 um (section 9.1).

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - instance
     - size
     - use
   * - XP1, XP2, XP3
     - 80 / 1 um, 8 fingers each
     - pmos mirror of the core, XP3 feeds vcn
   * - XN1, XC1
     - 1.25 / 0.13 um, 2.5 / 0.13 um
     - core diode and its cascode
   * - XN2, XC2
     - 5 / 0.13 um, 10 / 0.13 um
     - degenerated core device and its cascode
   * - XRS
     - one rppd unit of 1 x 21.01 um, 5.5 kohm
     - rs, sets gm of XN1
   * - XN3, XR3
     - 2.5 / 0.13 um, three rppd units of rs's size in series, 16.5 kohm
     - vcn, one diode over a resistor drop
   * - XP4
     - 720 / 1 um, 72 fingers (``plain``: 800 / 1 um, ``ncap``: 1360 / 1 um)
     - feed of ``ibn``
   * - XPD
     - 40 / 1 um, 4 fingers
     - dummy gates at the ends of the pmos rows, on vdd
   * - XS1, XS2, XS3
     - 1 / 0.13, 0.15 / 40, 1 / 0.13 um
     - start-up

5 DC figures
============

5.1 Rows
--------

The dc bench (benches/lna_dc.sp with the post script
farpaircells.benches.lna_dc) and the start-up bench
(benches/cgm_startup.sp with farpaircells.benches.startup) run both cells
at every corner. Until the layout exists, signoff holds the schematic to
each row through the item ROW/schematic. The rows below are judged.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 50

   * - row
     - figure
     - bound
     - condition
   * - B1
     - dc.idd_ma
     - <= 8 mA
     - supply current of ``lna`` and ``cgm_bias`` at 1.2 V
   * - HEAD
     - dc.headroom_mv
     - >= 50 mV
     - least vds - vdsat (``vdss`` of the model) over every device that
       carries 1 uA or more, at the corner's supply
   * - REF_START
     - su.start_ratio
     - 0.99 to 1.01
     - feed into ``ibn`` 9 us after a 1 us supply ramp from 0 V, over its
       operating point
   * - REF_SETTLE
     - su.settle_us
     - <= 2 us
     - time from the end of the ramp until the feed stays within 1 %
   * - REF_SUPPLY
     - su.supply_pct
     - <= 5 %
     - change of the feed from 1.14 to 1.26 V over its value at the
       corner's supply

The devices left out of HEAD by the 1 uA floor are the dummies of the
primitives and the start-up devices XS1 to XS3.

5.2 Plain form
--------------

The figures of the ``plain`` form at every corner are listed below, from
``signoff sim signoff/lna.toml dc su --schematic`` at commit eec815d.
gm RL is the stage device's gm times its load resistor at the operating
point, and RL2 does not include the 50 ohm port.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 22 10 10

   * - corner
     - B1 (mA)
     - idd at vdd (mA)
     - core (uA)
     - HEAD (mV)
     - least device
     - gm RL1
     - gm RL2
   * - tt
     - 6.52
     - 6.52
     - 19.96
     - 64.7
     - xlna.xm.xm2
     - 3.72
     - 2.62
   * - ss_hot
     - 6.07
     - 5.90
     - 18.36
     - 64.1
     - xlna.xm.xm2
     - 3.60
     - 2.54
   * - ff_cold
     - 6.86
     - 7.05
     - 21.74
     - 67.8
     - xlna.xm.xm2
     - 3.81
     - 2.67
   * - ss_hot_rlow
     - 7.55
     - 7.35
     - 24.02
     - 58.7
     - xbias.xp3
     - 3.44
     - 2.41
   * - ff_cold_rhigh
     - 5.50
     - 5.66
     - 16.59
     - 64.2
     - xlna.xm.xm2
     - 3.95
     - 2.78
   * - sf
     - 6.47
     - 6.47
     - 19.92
     - 68.5
     - xlna.xm.xm2
     - 3.73
     - 2.63
   * - fs
     - 6.47
     - 6.47
     - 19.69
     - 61.2
     - xlna.xm.xm2
     - 3.73
     - 2.62
   * - ss_cold
     - 5.30
     - 5.14
     - 15.44
     - 56.0
     - xlna.xm.xm2
     - 3.75
     - 2.66

B1 holds at every corner with 7.55 mA at ss_hot_rlow, 1.16 times the tt
current, and HEAD holds with 56.0 mV at ss_cold. gm RL1 spreads by 1.2 dB
and gm RL2 by 1.2 dB over the eight corners, ss_hot_rlow lowest and
ff_cold_rhigh highest.

5.3 Negative-capacitance form
-----------------------------

The figures of the ``ncap`` form are listed below, from
``signoff sim signoff/lna.toml dc su --schematic -D form=_ncap`` at
commit eec815d. gm RLx is the pair device's gm times the stage-1 load
resistor.

.. list-table::
   :header-rows: 1
   :widths: 15 9 11 9 9 20 9 9 9

   * - corner
     - B1 (mA)
     - idd at vdd (mA)
     - core (uA)
     - HEAD (mV)
     - least device
     - gm RL1
     - gm RL2
     - gm RLx
   * - tt
     - 6.39
     - 6.39
     - 19.96
     - 62.4
     - xlna.xmx2.xm1
     - 3.08
     - 2.65
     - 0.667
   * - ss_hot
     - 5.96
     - 5.80
     - 18.36
     - 56.2
     - xlna.xmx2.xm2
     - 2.98
     - 2.56
     - 0.658
   * - ff_cold
     - 6.73
     - 6.91
     - 21.74
     - 65.4
     - xlna.xmx2.xm1
     - 3.14
     - 2.70
     - 0.682
   * - ss_hot_rlow
     - 7.44
     - 7.24
     - 24.02
     - 55.6
     - xlna.xmx2.xm2
     - 2.84
     - 2.44
     - 0.657
   * - ff_cold_rhigh
     - 5.38
     - 5.53
     - 16.59
     - 62.0
     - xlna.xmx2.xm1
     - 3.27
     - 2.81
     - 0.683
   * - sf
     - 6.35
     - 6.35
     - 19.92
     - 63.7
     - xlna.xmx2.xm2
     - 3.09
     - 2.65
     - 0.674
   * - fs
     - 6.34
     - 6.34
     - 19.69
     - 49.5
     - xlna.xx2.xmn
     - 3.08
     - 2.65
     - 0.662
   * - ss_cold
     - 5.20
     - 5.05
     - 15.44
     - 45.7
     - xlna.xmx2.xm2
     - 3.11
     - 2.69
     - 0.665

B1 holds at every corner with 7.44 mA at ss_hot_rlow. HEAD misses at
ss_cold (45.7 mV on the sink's mirror device) and at fs (49.5 mV on the
pair device), so the ``ncap`` form is not selected, and the miss stands in
signoff/pending. gm RLx stays between 0.66 and 0.68, under 1, so the
pair's negative conductance stays under the load's conductance at high
frequency. Its least mu on the schematic is 2.05 (section 7.3), and the
common-mode kick of Core block 2 is not built yet.

6 Reference
===========

The start-up bench's figures are listed below for both forms, from the
runs of section 5. The feed is the current into ``ibn``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 14 12 12

   * - corner
     - feed plain (uA)
     - settle (us)
     - supply (%)
     - feed ncap (uA)
     - settle (us)
     - supply (%)
   * - tt
     - 199.7
     - 0.019
     - 2.71
     - 339.4
     - 0.161
     - 2.71
   * - ss_hot
     - 183.7
     - 0.205
     - 2.56
     - 312.3
     - 0.379
     - 2.56
   * - ff_cold
     - 217.5
     - 0.053
     - 2.92
     - 369.7
     - 0.091
     - 2.93
   * - ss_hot_rlow
     - 240.4
     - 0.181
     - 2.73
     - 408.6
     - 0.345
     - 2.73
   * - ff_cold_rhigh
     - 165.9
     - 0.071
     - 2.81
     - 282.1
     - 0.119
     - 2.81
   * - sf
     - 199.3
     - 0.023
     - 2.71
     - 338.7
     - 0.161
     - 2.71
   * - fs
     - 197.0
     - 0.009
     - 2.65
     - 334.8
     - 0.163
     - 2.65
   * - ss_cold
     - 154.6
     - 0.005
     - 3.29
     - 262.8
     - 0.137
     - 3.29

The reference leaves its zero-current state at every corner and settles
within 0.38 us of the end of the ramp. A 100 us ramp at ss_cold starts it
as well (``test_a_slow_ramp_starts_the_reference_at_ss_cold``). With the start-up
device's gate tied to ground the reference stays off at ss_cold, and the
bench then reads a start ratio under 0.01 and the whole 9 us window
(``test_the_reference_needs_its_start_up_at_ss_cold`` in
tests/test_startup_bench.py).

7 RF figures
============

7.1 Bench
---------

The S-parameter bench (benches/lna_sp.sp with the post script
farpaircells.benches.lna_sp) places port 1 between ``inp`` and ``inn``
and port 2 between ``outp`` and ``outn``, each a 100 ohm port source
floating between its pins, so the pins keep their own bias and no DC block
is needed. The grid runs 100 points a decade from 10 MHz to 20.4 GHz with
noise, and ``wrs2p`` writes it referred to 100 ohm. Figures at 0.3, 1, 2
and 20 GHz come from runs at exactly those frequencies, because only
1 GHz is a grid point. Each edge of the band is bracketed between two grid
points by the deck and swept again with 41 points between them, and the
post script interpolates the edge in log f within that sweep.

The post script prints the figures below. A design that misses a row
still prints its figure, for example a band of 0 when 1 GHz lies outside
it. The script exits with 1 only on broken input, such as a missing or
short file, a NaN or an unparsed line.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - figure
     - meaning
     - frequencies
   * - s21_1g_db
     - differential \|S21\|
     - 1 GHz run
   * - bw3db_ghz
     - width of the band holding 1 GHz where \|S21\| stays within 3 dB of
       its peak, ended at 10 MHz or 20 GHz where it runs off the sweep
     - grid, named runs and the edge sweeps
   * - nf_1g_db
     - noise figure from the 100 ohm port, referred to 290 K
     - 1 GHz run
   * - mu_min
     - least mu of the two-port
     - grid to 20 GHz and the named runs
   * - s12_2g_db
     - differential \|S12\|
     - 2 GHz run
   * - s11_max_db
     - largest \|S11\|
     - grid from 0.3 to 2 GHz and the 0.3 and 2 GHz runs

It also prints the peak, the band ends, NFmin, the least K, Gmax and
\|S22\| at 1 GHz. ngspice refers its noise figure to the circuit
temperature, so the post script converts NF and NFmin with F290 = 1 +
(F - 1) T / 290, T being the corner's temperature in kelvin. mu, K and
Gmax are computed by src/farpaircells/rf.py.

The two-tone bench (benches/lna_iip3.sp with
farpaircells.benches.iip3) drives the inputs from a floating 100 ohm
source with tones at 1.00 and 1.02 GHz and loads the outputs with 100 ohm.
Each level runs 100 ns from the operating point, and the last 50 ns hold
whole periods of both tones and both third-order products. IIP3 is taken
at -40 dBm of available power per tone from the lower of the two
products' intercepts, and the slope of that product from -40 to -30 dBm is
printed beside it.

7.2 Rows
--------

B2 to B6 run at every corner and B6_mc over 40 fixed-seed mismatch
samples at tt, all on the schematic through the items ROW/schematic until
the layout exists. S11 and IIP3 are stretch rows and gate nothing. The
figures of both forms below come from ``signoff sim signoff/lna.toml sp
iip3 --schematic`` at commit f2e9642, with ``-D form=_ncap`` for the
``ncap`` form. S11 is the largest over 0.3 to 2 GHz.

cells/lna.spice holds no neutralization capacitor, because Cn is the
coupling capacitance of the layout's fingers, so the schematic tables of
sections 7.3 to 7.5 judge a block without Cn (design review R23). Section
7.8 gives the plain form's figures with Cn at the chosen ratio beside
them.

7.3 Plain form
--------------

The figures of the ``plain`` form, which design.toml selected until the
sizing study, are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 10 10 10 10 12

   * - corner
     - S21 (dB)
     - band (GHz)
     - band ends (GHz)
     - NF (dB)
     - least mu
     - S12 (dB)
     - S11 (dB)
     - IIP3 (dBm)
   * - tt
     - 10.73
     - 4.18
     - 0.014 to 4.19
     - 5.02
     - 2.22
     - -56.6
     - -0.18
     - -6.9
   * - ss_hot
     - 9.52
     - 4.00
     - 0.011 to 4.01
     - 6.05
     - 2.06
     - -56.1
     - -0.16
     - -6.9
   * - ff_cold
     - 11.82
     - 4.31
     - 0.017 to 4.33
     - 3.88
     - 2.40
     - -57.2
     - -0.20
     - -7.3
   * - ss_hot_rlow
     - 10.00
     - 4.61
     - 0.014 to 4.63
     - 5.66
     - 2.41
     - -57.8
     - -0.20
     - -6.3
   * - ff_cold_rhigh
     - 11.22
     - 3.74
     - 0.014 to 3.76
     - 4.25
     - 2.06
     - -55.5
     - -0.17
     - -8.0
   * - sf
     - 10.82
     - 4.18
     - 0.014 to 4.19
     - 5.00
     - 2.21
     - -56.8
     - -0.18
     - -7.3
   * - fs
     - 10.72
     - 4.15
     - 0.014 to 4.16
     - 5.01
     - 2.22
     - -56.5
     - -0.18
     - -6.9
   * - ss_cold
     - 10.67
     - 3.76
     - 0.012 to 3.77
     - 4.39
     - 2.05
     - -55.7
     - -0.17
     - -8.7

B3, B5 and B6 are met at every corner. B2 is missed at every corner, with
9.52 dB at ss_hot and 11.82 dB at best at ff_cold, as the hand budget of
section 3 predicts for 6.52 mA at tt. B4 is missed at ss_hot only, with
6.05 dB. The devices' noise at 85 C is set against a source referred to
290 K there, and stage 1 carries 1.15 mA a side against 1.43 mA at
ss_hot_rlow (section 7.6). The band starts at
11 to 17 MHz, where the coupling capacitor meets the 10 kohm stage-2 gate
bias, and ends at 3.74 GHz at the earliest. The least mu lies at 10 MHz at
every corner except ss_hot_rlow, where it lies at 20 GHz. S11 stays near
0 dB, because the inputs are gates with 5 kohm bias resistors and have no
match. Both misses stand in signoff/pending with their figures.

7.4 Negative-capacitance form
-----------------------------

The figures of the ``ncap`` form are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 10 10 10 10 12

   * - corner
     - S21 (dB)
     - band (GHz)
     - band ends (GHz)
     - NF (dB)
     - least mu
     - S12 (dB)
     - S11 (dB)
     - IIP3 (dBm)
   * - tt
     - 13.44
     - 1.82
     - 0.204 to 2.02
     - 6.31
     - 2.22
     - -56.4
     - -0.16
     - -17.2
   * - ss_hot
     - 12.09
     - 1.70
     - 0.172 to 1.88
     - 7.44
     - 2.06
     - -56.2
     - -0.14
     - -16.6
   * - ff_cold
     - 14.75
     - 1.88
     - 0.256 to 2.14
     - 5.04
     - 2.41
     - -56.6
     - -0.17
     - -18.0
   * - ss_hot_rlow
     - 12.78
     - 2.00
     - 0.208 to 2.21
     - 7.03
     - 2.42
     - -57.2
     - -0.18
     - -16.1
   * - ff_cold_rhigh
     - 13.95
     - 1.60
     - 0.213 to 1.81
     - 5.45
     - 2.06
     - -55.6
     - -0.14
     - -18.6
   * - sf
     - 13.71
     - 1.78
     - 0.216 to 2.00
     - 6.30
     - 2.22
     - -56.4
     - -0.16
     - -17.6
   * - fs
     - 13.30
     - 1.82
     - 0.197 to 2.02
     - 6.31
     - 2.22
     - -56.3
     - -0.16
     - -17.2
   * - ss_cold
     - 13.67
     - 1.52
     - 0.197 to 1.72
     - 5.60
     - 2.05
     - -55.7
     - -0.14
     - -19.4

The pair raises S21 by 2.6 to 3.0 dB at 1 GHz but meets B2 only at
ff_cold. Its boost is band-limited, since the pair's gates are coupled
through capacitors, so \|S21\| rises from 9.4 dB at 100 MHz to its peak
near 1 GHz at tt, and the band runs from 0.17 to 0.26 GHz up to 1.72 to
2.21 GHz.
B3 is therefore missed at every corner, and B4 at five, with 7.44 dB at
ss_hot, because stage 1 runs at 0.98 mA a side against 1.27 mA in the
``plain`` form. The third-order product rises by only 2.3 to 2.6 dB/dB
from -40 to -30 dBm, so the pair is not yet in its cubic range at
-40 dBm, and its IIP3 of -16 to -19 dBm is an extrapolation.

7.5 Mismatch
------------

The 40 mismatch samples of B6_mc at tt give the spread below, from the
runs of section 7.2 and ``signoff sim signoff/lna.toml dc --schematic
--corner tt --samples 40`` at commit f2e9642.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - figure
     - plain
     - ncap
     - plain, sigma
   * - S12 at 2 GHz (dB)
     - -56.63 to -56.55
     - -57.12 to -56.00
     - 0.02
   * - S21 at 1 GHz (dB)
     - 8.72 to 12.15
     - 10.62 to 15.32
     - 0.88
   * - NF at 1 GHz (dB)
     - 4.63 to 5.65
     - 5.97 to 6.85
     - 0.26
   * - reference core current (uA)
     - 14.59 to 25.16
     -
     - 2.66
   * - supply current (mA)
     - 5.40 to 7.51
     -
     - 0.55
   * - least vds - vdsat (mV)
     - -0.7 to 103.6
     -
     - 28.9

B6_mc holds with 31 dB of margin in both forms. The spread of S21 comes
from the reference, whose core current has a sigma of 13 % at tt. Its 1:K
devices are 1.25 and 5 um wide at L = 0.13 um, and their threshold
mismatch adds directly to the 0.1 V across XRS. The cascode gate ``vcn``
follows the core current through its 16.5 kohm drop, with a sigma of
53 mV, so the replica's mirror device falls under 50 mV of vds - vdsat in
16 of the 40 samples and to -0.7 mV in one. HEAD and B1 are judged at the corners
only, so these samples fail no row, but the reference's mismatch is a
weakness of the design, and it stands in signoff/pending as
``review:reference_mismatch`` until the reference is laid out and sized
for it.

7.6 Cgd at the operating point
------------------------------

The Cgd of each stage's input device is listed below, from ``PYTHONPATH=src
build/venv/bin/python -m farpaircells.study.cgd`` and the same with
``--form ncap`` at commit f2e9642. "op" is cgd + cgdol of the device in
the block at its operating point. "Y12" is -Im(Y12)/omega at 1 GHz of a
lone copy of the device biased at the same vgs and vds, with its gate
grounded for AC. "fF/um" is the op figure over the device width, to be
set beside the NMOS Miller capacitance of the SG13G2 process
specification, section 2.1 (0.32 to 0.40 fF/um). The ``ncap`` form's
stage 2 is the ``plain`` form's device and reads within 0.2 % of it.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 9 9 9 9

   * - corner
     - plain XS1 op (fF)
     - plain XS1 Y12 (fF)
     - plain XS1 (fF/um)
     - XS2 op (fF)
     - XS2 Y12 (fF)
     - XS2 (fF/um)
     - ncap XS1 op (fF)
     - ncap XS1 Y12 (fF)
     - ncap XS1 (fF/um)
   * - tt
     - 22.495
     - 22.495
     - 0.4017
     - 28.423
     - 28.423
     - 0.3948
     - 16.223
     - 16.223
     - 0.4056
   * - ss_hot
     - 21.845
     - 21.845
     - 0.3901
     - 27.686
     - 27.686
     - 0.3845
     - 15.772
     - 15.772
     - 0.3943
   * - ff_cold
     - 23.154
     - 23.154
     - 0.4135
     - 29.146
     - 29.146
     - 0.4048
     - 16.680
     - 16.680
     - 0.4170
   * - ss_hot_rlow
     - 21.996
     - 21.996
     - 0.3928
     - 27.853
     - 27.853
     - 0.3868
     - 15.880
     - 15.880
     - 0.3970
   * - ff_cold_rhigh
     - 22.973
     - 22.973
     - 0.4102
     - 28.945
     - 28.945
     - 0.4020
     - 16.549
     - 16.549
     - 0.4137
   * - sf
     - 22.221
     - 22.221
     - 0.3968
     - 28.109
     - 28.109
     - 0.3904
     - 16.033
     - 16.033
     - 0.4008
   * - fs
     - 22.736
     - 22.736
     - 0.4060
     - 28.700
     - 28.700
     - 0.3986
     - 16.391
     - 16.391
     - 0.4098
   * - ss_cold
     - 22.275
     - 22.275
     - 0.3978
     - 28.256
     - 28.256
     - 0.3924
     - 16.079
     - 16.079
     - 0.4020

The two figures agree within 3 ppm at every corner, and the copy at
100 MHz reads the same, because the kit's default device card is
quasi-static and has no gate resistance. Per um of width, Cgd lies
between 0.385 and 0.417 fF/um. It lies above the process specification
at 4 of the 8 corners for the ``plain`` stage 1, at 2 for stage 2 and at 6
for the ``ncap`` stage 1, by 4.3 % at most. The specification gives its
figure for a test structure, not for an operating point. The model card
adds an outer fringe capacitance per um that falls with the number of
fingers, so these devices read about 10 % under the 10 um, 4-finger
device of the hand budget in section 3.3.

7.7 Checks of the figures
-------------------------

Each kind of figure that signoff does not simulate again is compared with
a hand value or a second simulation in pytest:

* mu at one frequency against a hand calculation, and K and Gmax against
  scikit-rf's ``stability`` and ``max_gain`` (tests/test_rf.py);
* a 100 ohm series resistor between the 100 ohm ports at 85 C, which
  ngspice reads as 3.01 dB, is referred to 3.49 dB at 290 K
  (tests/test_lna_sp_bench.py);
* the block's sp noise figure at 1 GHz at tt, 5.017 dB, against a
  ``.noise`` run of the same block with a 100 ohm source and a noiseless
  100 ohm load, which reads the same to 1e-6 dB (tests/test_lna_sp_bench.py);
* band edges against the analytic -3 dB frequency of a one-pole response
  (tests/test_rf.py, tests/test_lna_sp_bench.py);
* IIP3 of a behavioural cubic two-port run through the bench deck,
  -7.786 dBm against -7.782 dBm by hand (tests/test_iip3_bench.py);
* Cgd at the operating point against -Im(Y12)/omega at tt in both forms
  (tests/test_cgd.py).

In the runs of section 7.2, the two-tone bench's fundamental gain at tt,
10.73 dB, lies within 0.01 dB of S21 from the S-parameter bench.

7.8 Plain form with Cn
----------------------

The table below sets the plain form's schematic figures of section 7.3
beside those of the study netlist with both stages' Cn at the chosen
ratio, 0.80 of Cgd (21.18 and 26.93 fF), and the pairs drawn finger by
finger, from ``signoff sim signoff/lna.toml sp --schematic -D
cells=build/study/cn_1p0`` at commit 3e6b905 (Neutralization of the core
block, sections 1 and 4). Each cell reads schematic / with Cn.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 at 1 GHz (dB)
     - band (GHz)
     - NF at 1 GHz (dB)
     - least mu
     - S12 at 2 GHz (dB)
   * - tt
     - 10.73 / 10.53
     - 4.18 / 3.44
     - 5.02 / 5.04
     - 2.22 / 1.84
     - -56.6 / -82.1
   * - ss_hot
     - 9.52 / 9.27
     - 4.00 / 3.18
     - 6.05 / 6.08
     - 2.06 / 1.73
     - -56.1 / -82.7
   * - ff_cold
     - 11.82 / 11.66
     - 4.31 / 3.70
     - 3.88 / 3.90
     - 2.40 / 1.96
     - -57.2 / -81.7
   * - ss_hot_rlow
     - 10.00 / 9.81
     - 4.61 / 3.75
     - 5.66 / 5.68
     - 2.41 / 1.92
     - -57.8 / -84.0
   * - ff_cold_rhigh
     - 11.22 / 11.00
     - 3.74 / 3.13
     - 4.25 / 4.27
     - 2.06 / 1.76
     - -55.5 / -80.4
   * - sf
     - 10.82 / 10.61
     - 4.18 / 3.43
     - 5.00 / 5.03
     - 2.21 / 1.83
     - -56.8 / -82.7
   * - fs
     - 10.72 / 10.52
     - 4.15 / 3.44
     - 5.01 / 5.04
     - 2.22 / 1.84
     - -56.5 / -81.6
   * - ss_cold
     - 10.67 / 10.44
     - 3.76 / 3.07
     - 4.39 / 4.42
     - 2.05 / 1.73
     - -55.7 / -81.5

With Cn the block keeps B3, B5 and B6 at every corner and loses 0.16 to
0.25 dB of S21 and 0.61 to 0.86 GHz of band; B2 misses by 0.25 dB more
and B4 moves by no more than 0.03 dB. S12 falls by 25 to 27 dB, which is
the neutralization's purpose. The sizing study takes every figure on
such a netlist (design review R23).

7.9 The resistor model's warning
--------------------------------

Some runs print ``OSDI(debug) ...nr1: WARNING: V(i1,c) voltage is
greater than specified by vmax``, and the same for ``i2``. In the
``signoff run signoff/lna.toml`` of commit 700ca24, 6 of its 96 bench
runs print it: the sp bench at tt and in mismatch samples 4 and 17, the
ports and start-up benches at tt and the two-tone bench at
ff_cold_rhigh. The instances are the rppd units of the gate-bias arrays
``XB1`` and ``XB2`` in every one of those runs, of the loads ``XL1`` and
``XL2`` in some, and of ``cgm_bias``'s ``XRS`` and ``XR3`` in some; the
1b landing named the loads only.

The kit's rppd model card, subcircuit ``rppd`` of the kit's ngspice
resistor models, sets no ``vmax``, so the r3_cmc default of 9.9e9 V
applies (r3_cmc Verilog-A source, parameter list), and the model warns
when the voltage from a resistor end to its control node passes it. No
converged bias comes near that: the nodes of the block lie between 0 and
1.2 V. In every run that warns, each group of warnings comes before
ngspice's ``Starting dynamic gmin stepping`` note of the same analysis,
so they are raised by trial voltages of the first Newton iterations from
all nodes at zero, which fail and are thrown away, and never after an
operating point is found. A second run of the sp bench's tt deck with
``.option noopiter``, which skips those iterations, printed no warning
and the same operating point to seven digits (0.5963 V on ``ibn``,
0.8189 V on stage 1's drains). With ``vmax`` set to 0.5 V on a lone
r3_cmc resistor with 1.2 V across it the warning prints, and with 1.5 V
it does not, so the check reads the voltage as described.

The kit states no voltage range for rppd in its model card beyond this
default, and no figure of the block rests on a solution at which the
warning fires. No pending row follows from it.

7.10 Degenerated form
---------------------

The figures of the ``cdeg`` form, which design.toml selects, are listed
below. The supply current, the headroom and the first figure of each
other cell come from ``signoff run signoff/lna.toml`` at commit 35ab53e
on cells/lna.spice, which holds no Cn. The second figure of each cell
comes from ``signoff sim signoff/lna.toml sp --schematic -D
cells=build/study/cdeg_cn`` at the same commit, on the study netlist
with Cn at design.toml's 43.81 and 37.75 fF, 0.80 of the finger-by-finger
Cgd at tt, and the pairs finger by finger. Each cell reads schematic /
with Cn.

.. list-table::
   :header-rows: 1

   * - corner
     - supply at 1.2 V (mA)
     - headroom (mV)
     - S21 at 1 GHz (dB)
     - band (GHz)
     - NF at 1 GHz (dB)
     - least mu
     - S12 at 2 GHz (dB)
   * - tt
     - 6.55
     - 62.5
     - 14.39 / 14.01
     - 3.10 / 2.79
     - 3.23 / 3.25
     - 1.30 / 1.23
     - -46.2 / -72.3
   * - ss_hot
     - 6.06
     - 61.8
     - 13.20 / 12.72
     - 2.93 / 2.54
     - 4.02 / 4.06
     - 1.28 / 1.21
     - -46.1 / -73.8
   * - ff_cold
     - 7.04
     - 66.5
     - 15.64 / 15.34
     - 3.20 / 3.00
     - 2.39 / 2.40
     - 1.31 / 1.25
     - -46.1 / -70.8
   * - ss_hot_rlow
     - 7.59
     - 66.1
     - 13.77 / 13.42
     - 3.35 / 2.97
     - 3.72 / 3.74
     - 1.35 / 1.26
     - -47.3 / -74.2
   * - ff_cold_rhigh
     - 5.62
     - 62.1
     - 14.92 / 14.49
     - 2.82 / 2.58
     - 2.66 / 2.68
     - 1.26 / 1.21
     - -45.0 / -70.2
   * - sf
     - 6.53
     - 66.4
     - 14.63 / 14.23
     - 3.08 / 2.77
     - 3.20 / 3.23
     - 1.29 / 1.23
     - -46.3 / -73.0
   * - fs
     - 6.51
     - 59.0
     - 14.35 / 13.97
     - 3.08 / 2.78
     - 3.23 / 3.25
     - 1.30 / 1.23
     - -46.0 / -71.6
   * - ss_cold
     - 5.47
     - 55.8
     - 15.11 / 14.62
     - 2.68 / 2.39
     - 2.72 / 2.74
     - 1.25 / 1.19
     - -45.5 / -72.6

B1, B3 to B6 and HEAD are met at every corner, with and without Cn. B2
is missed at ss_hot and ss_hot_rlow without Cn, and at fs as well with
Cn, with 13.20 and 12.72 dB at ss_hot. S12 falls by 25 to 28 dB with Cn,
and with Cn the least mu lies at 20 GHz at every corner. In the
same run the reference's rows, B6_mc (-45.9 dB at worst), DCB_NF, DCB_MU,
CM_MU and CM_KICK are met and DCB_S21 misses with B2, and IIP3 reads
-16.9 dBm at worst, at ss_cold.

7.11 Degeneration capacitor in halves
-------------------------------------

Since commit 0df0c38 the capacitor between the stage-2 sources is two
``cap_cmim`` of 53.5 by 26.75 um in anti-parallel instead of one of
53.5 by 53.5 um (section 1.2). The area is the same, and the two halves
carry 4 fF more perimeter capacitance, 4306 against 4302 fF at typ. The
table below sets the figures of the run at 0df0c38 beside those of
35ab53e in section 7.10, both on cells/lna.spice (schematic) and on the
study netlist with Cn (with Cn), from the same commands. The block
netlists and the lna benches are unchanged between 35ab53e and 98d3c02,
and a run at 98d3c02 gave the figures of 35ab53e to the last printed
digit. Each cell reads 35ab53e / 0df0c38.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 at 1 GHz, schematic (dB)
     - S21 at 1 GHz, with Cn (dB)
     - band, schematic (GHz)
     - band, with Cn (GHz)
     - least mu, with Cn
   * - tt
     - 14.389 / 14.392
     - 14.005 / 14.007
     - 3.097 / 3.096
     - 2.786 / 2.786
     - 1.232 / 1.232
   * - ss_hot
     - 13.203 / 13.205
     - 12.719 / 12.720
     - 2.933 / 2.933
     - 2.539 / 2.539
     - 1.214 / 1.214
   * - ff_cold
     - 15.637 / 15.640
     - 15.342 / 15.345
     - 3.202 / 3.202
     - 3.002 / 3.001
     - 1.248 / 1.248
   * - ss_hot_rlow
     - 13.768 / 13.771
     - 13.422 / 13.424
     - 3.349 / 3.348
     - 2.971 / 2.971
     - 1.264 / 1.264
   * - ff_cold_rhigh
     - 14.920 / 14.923
     - 14.494 / 14.496
     - 2.819 / 2.819
     - 2.575 / 2.575
     - 1.205 / 1.205
   * - sf
     - 14.631 / 14.633
     - 14.232 / 14.234
     - 3.085 / 3.085
     - 2.768 / 2.768
     - 1.228 / 1.228
   * - fs
     - 14.349 / 14.351
     - 13.975 / 13.977
     - 3.077 / 3.076
     - 2.780 / 2.779
     - 1.234 / 1.234
   * - ss_cold
     - 15.108 / 15.110
     - 14.625 / 14.627
     - 2.677 / 2.677
     - 2.387 / 2.387
     - 1.193 / 1.193

S21 rises by 0.001 to 0.003 dB and the band moves by 1 MHz at most,
because the added perimeter capacitance lowers the degeneration zero a
little. Over the whole run no other figure moved by more than 0.004 dB
(IIP3), 0.0001 of mu and 0.03 dB in one mismatch sample of B6_mc, and
the verdicts of every row are those of 35ab53e. The same runs at
0872700, which also writes each coupling capacitor with its bottom plate
on the stage-1 drain (design review D4), gave every figure of the table
to the last digit printed.

8 Ports through DC blocks and the common mode
=============================================

8.1 Benches
-----------

The ports bench (benches/lna_ports.sp with the post script
farpaircells.benches.lna_ports) connects every signal pin through a
10 nF block to a 50 ohm port to ground, as a balun with a grounded centre
tap would load the block. A four-port S-parameter run over the grid of
section 7.1, and again at exactly 1 GHz, gives the single-ended S-matrix.
The post script turns it into mixed-mode S with the differential block
referred to 100 ohm and the common-mode block to 25 ohm. mu of each
block is taken with the other mode terminated by the ports. ngspice
counts the port resistors noiseless in a ``.noise`` run, so the output
noise at 1 GHz is the block's own, and the noise figure at 290 K is that
noise over the share that the two input port resistors would give at
290 K through their transfers (S31 - S41)/2 and (S32 - S42)/2. Each block
has 1 Tohm across it, and the last runs short those to show the block
with no blocks at all.

The kick bench (benches/lna_kick.sp with farpaircells.benches.lna_kick)
returns the two pins of each side through their 10 nF blocks and 50 ohm
to a centre tap, and both taps to ground through an inductance of 0.5, 1,
2, 5, 10 or 20 nH. A 10 mV, 100 ps pulse at 1 ns in the input tap's
return kicks the common mode. The post script measures the mean of each
pin pair: its peak-to-peak swing in the 10 ns after the kick and in the
last 10 ns of the 41 ns run, and the time after the kick until it stays
within 1 % of its first swing of its settled level. At the default abstol
of 1 pA the flow nodes of the rppd models stopped some runs with a time
step too small, so the bench sets abstol to 100 pA.

The project rows on these benches are given below. DCB_S21, DCB_NF and
DCB_MU hold B2, B4 and B5 through the blocks.

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 48

   * - row
     - figure
     - limit
     - meaning
   * - DCB_S21
     - ports.s21_1g_db
     - 14 dB min
     - differential S21 at 1 GHz through the blocks
   * - DCB_NF
     - ports.nf_1g_db
     - 6 dB max
     - noise figure at 1 GHz at 290 K through the blocks
   * - DCB_MU
     - ports.mu_min
     - 1 min
     - least differential mu from 10 MHz to 20 GHz, common mode in 25 ohm
   * - CM_MU
     - ports.cm_mu_min
     - 1 min
     - least common-mode mu from 10 MHz to 20 GHz, differential mode in
       100 ohm
   * - CM_KICK
     - kick.kick_ratio
     - 0.1 max
     - swing of the last 10 ns over that of the first 10 ns, the greatest
       over the six taps and both pin pairs

8.2 Figures of the plain form
-----------------------------

The figures below come from ``signoff sim signoff/lna.toml ports kick
--schematic`` at commit 3e6b905, on the schematic, which holds no Cn.
Neutralization of the core block, sections 4 and 6, gives them on the study
netlist with Cn. DCB_S21 and DCB_NF miss at the same corners as B2 and
B4, and the other rows hold at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 at 1 GHz (dB)
     - NF at 1 GHz (dB)
     - differential mu
     - common-mode mu
     - common-mode gain (dB)
     - kick swing ratio
     - ring-down (ns)
   * - tt
     - 10.734
     - 5.017
     - 2.218
     - 2.219
     - 10.73
     - 0.00055
     - 1.48
   * - ss_hot
     - 9.522
     - 6.048
     - 2.061
     - 2.060
     - 9.52
     - 0.00060
     - 1.43
   * - ff_cold
     - 11.821
     - 3.882
     - 2.402
     - 2.404
     - 11.82
     - 0.00044
     - 3.01
   * - ss_hot_rlow
     - 9.998
     - 5.657
     - 2.410
     - 2.410
     - 10.00
     - 0.00052
     - 1.55
   * - ff_cold_rhigh
     - 11.218
     - 4.249
     - 2.054
     - 2.055
     - 11.22
     - 0.00056
     - 1.52
   * - sf
     - 10.822
     - 5.001
     - 2.211
     - 2.212
     - 10.82
     - 0.00055
     - 1.48
   * - fs
     - 10.717
     - 5.013
     - 2.218
     - 2.219
     - 10.71
     - 0.00055
     - 1.49
   * - ss_cold
     - 10.670
     - 4.394
     - 2.046
     - 2.045
     - 10.67
     - 0.00062
     - 1.48

Through the blocks S21 and NF at 1 GHz equal those of the floating ports
of section 7.3 to the printed digits at every corner. The noise figure
is worked out in another way here, from a ``.noise`` run and the
four-port transfers, so the agreement (5.0169 dB at tt in both) also
checks the sp bench's noise figure. The least differential mu reads
0.002 lower at 10 MHz, where the blocks' 1.6 ohm counts. With grounded
sources the common-mode gain equals the differential gain to 0.003 dB,
and the common-mode two-port is as stable as the differential one.

8.3 Without DC blocks
---------------------

With the four blocks shorted, the 50 ohm to ground pulls each input from
its bias of about 0.6 V to 4 to 5 mV through the 5 kohm bias resistors,
so stage 1 is switched off and its drains sit at vdd. The outputs fall
from about 0.9 V to 0.26 to 0.33 V, the supply current rises to 10.9 to
14.0 mA, and S21 at 1 GHz falls to -42.5 to -64.4 dB. The table below
gives these figures from the same runs.

.. list-table::
   :header-rows: 1

   * - corner
     - v(inp) (mV)
     - v(o1p) (V)
     - v(outp) (V)
     - supply current (mA)
     - S21 at 1 GHz (dB)
   * - tt
     - 4.4
     - 1.20
     - 0.295
     - 12.36
     - -43.8
   * - ss_hot
     - 4.1
     - 1.14
     - 0.261
     - 10.90
     - -44.7
   * - ff_cold
     - 4.8
     - 1.26
     - 0.335
     - 14.00
     - -43.3
   * - ss_hot_rlow
     - 5.3
     - 1.14
     - 0.299
     - 12.64
     - -43.4
   * - ff_cold_rhigh
     - 3.8
     - 1.26
     - 0.292
     - 12.11
     - -44.8
   * - sf
     - 4.6
     - 1.20
     - 0.297
     - 12.34
     - -45.7
   * - fs
     - 4.2
     - 1.20
     - 0.294
     - 12.37
     - -42.5
   * - ss_cold
     - 3.9
     - 1.14
     - 0.268
     - 10.92
     - -64.4

Every signal pin therefore needs an external DC block, as section 2
states.

9 Bias reference layout
=======================

9.1 Layout
----------

``cgm_bias`` is drawn by ``blocks/cgm_bias.py`` into build/gds/cgm_bias.gds
(``make gds``), beside cells/cgm_bias.spice. The picture below is written
from that GDS by ``python -m farpaircells.picture build/gds/cgm_bias.gds
doc/figures/cgm_bias_layout.png``.

.. image:: figures/cgm_bias_layout.png
   :width: 100%

The pmos mirror (XP1 to XP4) fills the top. Its four devices share gate
and source, so it is two rows of two-finger units, each unit round one
drain, with a dummy gate at both row ends (XPD, on vdd). Each half row
holds one unit of XP1, XP2 and XP3 among nine of XP4 and is mirrored about
the row's middle, so every device has its centroid in the middle of the
array, and the rows take the three core branches in turn. The fingers are
10 um wide, which keeps the extracted reference at 120 devices, since
every bench of the block simulates it finger by finger. The start-up
pull-up XS2 lies under the rows in the same well, and the whole is in an
n+ ring on vdd. The nmos devices lie in one p+ ring, one row for each
device, and rs and rcas are ``rppdarray`` cells of 1 um wide units with
their own p+ rings, rcas being three units of rs's length in series.
Every net leaves its ring on a Metal3 strap, and the straps of one net
meet on a Metal4 track in the channel between the rings. ``ibn`` and
``vdd`` are labelled on Metal3 at the top edge, ``vcn`` and ``vss`` on
Metal4 in the channels.

The ``cascmirror`` primitive is a low-voltage cascode mirror whose device
and cascode have one width and whose source is on the rail. The
reference's pmos mirror has no cascode, and its nmos core has the K-times
device over rs and cascodes twice the device's width, so neither fits
the primitive, and both are drawn with the finger-row helpers of
cells/fingers.py inside their rings. The layout added three things to the
schematic: rs and rcas as ``rppdarray`` instances with their dummies, the
dummy gates XPD, and the pmos finger count (8 fingers for each core
branch, 72 for XP4, in place of 32 and 288 of 2.5 um). The feed on the
schematic changed by 0.1 % or less at every corner with them.

The placed cells are listed below, as drawn at 5dc0a77.

=============================  ===============  =====================================
cell                           size (um)        holds
=============================  ===============  =====================================
cgm_bias_pmos                  72.32 x 25.95    XP1 to XP4, XPD, XS2, n+ ring on vdd
cgm_bias_nmos                  8.05 x 23.34     XC2, XN2, XN1, XC1, XN3, XS3, XS1, p+ ring
rppdarray_w1_l21p01_s1_p1_r1   7.02 x 26.29     rs, 5.5 kohm, with two dummies
rppdarray_w1_l21p01_s3_p1_r1   10.66 x 26.29    rcas, 16.5 kohm, with two dummies
cgm_bias                       72.32 x 61.91    all of the above and two Metal4 channels
=============================  ===============  =====================================

In the run ``signoff run signoff/lna.toml`` at 5dc0a77, drc found no
violation on the kit's deck, lvs matched 21 devices and 4 ports with
their sizes, and pex wrote 442 fF and 817 resistors of wiring
(``parasitics = "rc"``). The area is 4477 um2 (``cgm_bias.area_um2``).
``make check-guardring`` passes the nmos ring, which holds 11 gates and
120 contacts and reaches the vss pin. The check passes over the 101
pmos gates, which lie in NWell, and the rings of the two resistor
arrays hold no gate, so it does not judge them.

9.2 Rows
--------

The reference's own rows run on the ``ref`` bench
(src/farpaircells/benches/reference.py), which signoff calls with the
extracted netlist at every corner. The bench loads ``ibn`` and ``vcn``
with the schematic of ``lna`` and reads each finger's operating point by
its nets, so that its figures need no device name. The rows are listed
below with the reason for each limit.

================  ======================  =============  ===============================================================================================================================
row               figure                  limit          reason
================  ======================  =============  ===============================================================================================================================
REF_RATIO_N1      ``ref.err_n1_pct``      -5 to 5 %      XP1 closes the core's loop and moves the feed about one for one
REF_RATIO_VCN     ``ref.err_vcn_pct``     -5 to 5 %      5 % of XP3's current moves vcn by about 17 mV, a third of the 50 mV headroom bar
REF_RATIO_IBN     ``ref.err_ibn_pct``     -5 to 5 %      5 % of the feed is 5 % of the block's supply current, against B1's margin of 6 % at ss_hot_rlow (7.54 mA)
REF_GMR           ``ref.gmr``             1.08 to 1.20   gm RL of both stages follows gm R, and +-5 % about its tt value holds the reference's share of the S21 spread to about +-0.9 dB
REF_HEAD          ``ref.headroom_mv``     50 mV or more  a device that leaves saturation lets its branch current follow the supply
REF_SENS_IBN      ``ref.sens_ibn_pct_v``  -40 to 40 %/V  the budget of REF_SUPPLY, 5 % over 0.12 V, in percent per volt
REF_ALONE_START   ``ref.start_ratio``     0.99 to 1.01   the feed must leave the zero-current state by itself
REF_ALONE_SETTLE  ``ref.settle_us``       2 us or less   the block is biased within 2 us of the supply reaching its value
REF_IBN_MM        ``ref.ibn_ua``          0.05 or less   sigma over mean in 40 samples at tt, where S21 moves about 0.07 dB for each % of feed
================  ======================  =============  ===============================================================================================================================

The currents (REF_IREF, REF_IN1, REF_IVCN, REF_IBN) are stretch rows that
print their spread. The ratio errors are each output's current over its
width ratio to the diode XP2. gm R is gm of XN1 from its operating point
times the resistance that the extracted netlist gives from the sources of
XN2 to ground. The supply sensitivity is the feed's change from 1.14 to
1.26 V over its value at the corner's supply, divided by 0.12 V. The
start-up transient ramps vdd from 0 V in 1 us with every inner node of
the reference set to 0 V by ``.ic``, and runs for 10 us. The least
vds - vdsat of the reference is also in HEAD, with the block's devices.

9.3 Figures on the extracted reference
--------------------------------------

The figures below come from the run of section 9.1 on the extracted
reference. Every limited row is met at each of the eight corners. At ff
and 85 C, outside them, the cascode XC1 fails REF_HEAD.

=============  =====  =====  =====  =====  ======  =======  =======  =====  ====  =====  ======
corner         iref   in1    ivcn   ibn    err n1  err vcn  err ibn  gm R   head  sens   settle
               (uA)   (uA)   (uA)   (uA)   (%)     (%)      (%)             (mV)  (%/V)  (us)
=============  =====  =====  =====  =====  ======  =======  =======  =====  ====  =====  ======
tt             18.21  18.53  18.10  166.4  1.76    -0.62    1.54     1.150  95.8  23.1   0.225
ss_hot         16.91  17.06  16.65  153.2  0.86    -1.57    0.65     1.138  96.8  21.8   0.455
ff_cold        19.54  20.16  19.64  181.0  3.18    0.56     2.93     1.157  97.7  25.1   0.055
ss_hot_rlow    22.12  22.24  21.57  199.7  0.55    -2.51    0.29     1.112  86.2  23.3   0.425
ff_cold_rhigh  14.90  15.42  15.08  138.5  3.46    1.20     3.24     1.176  91.3  24.0   0.075
sf             18.15  18.48  18.03  166.0  1.82    -0.66    1.60     1.157  99.6  23.2   0.205
fs             17.98  18.29  17.89  164.2  1.73    -0.49    1.52     1.143  91.9  22.6   0.245
ss_cold        14.34  14.34  13.92  128.7  0.01    -2.96    -0.27    1.137  84.4  28.3   0.206
=============  =====  =====  =====  =====  ======  =======  =======  =====  ====  =====  ======

The start ratio is 1.000 at every corner. The feed spreads from 128.7 uA
at ss_cold to 199.7 uA at ss_hot_rlow, 0.77 to 1.20 times its tt value,
while gm R stays within 1.112 to 1.176, -3.3 to +2.2 % about tt, which
is what the reference is built to hold flat. The ratio errors follow the
drain voltages of the pmos mirror, which differ by branch, and are
largest at ff_cold_rhigh. The least headroom is on XN1 at ss_cold. With
the lna schematic as load, the feed on the extracted reference lies 0.9
to 1.1 % under the schematic's (``signoff sim signoff/lna.toml ref
--schematic``).

9.4 gm R against the square law
-------------------------------

For a square-law device, a beta multiplier of ratio K gives
gm R = 2 (1 - 1/sqrt(K)), which is 1.0 for K = 4. The bench reads 1.14
on the schematic at tt (``signoff sim signoff/lna.toml ref --schematic
--corner tt`` on the sources of 5dc0a77) and 1.15 on the extracted
reference in the run of section 9.1, 14 to 15 % above it. Velocity saturation would pull the figure towards 1 - 1/K
(0.75) and weak inversion towards ln K (1.39). XN1 runs at about
15 uA/um, in moderate inversion, so the figure lies between the square
law and ln K. tests/test_reference_hand.py holds it within 30 % of the
square-law value at tt, and compares its two parts with second
simulations: gm of XN1 against the drain current of a lone device at the
bench's node voltages, stepped 1 mV either side of its gate voltage
(within 2 %), and R against rs's value from the rppd model's sheet and
head resistance (within 1 %).

9.5 Start-up fault
------------------

tests/faults/cgm_startup_removed.patch takes XS1, the device that pulls
the pmos gates down until vcn rises, out of the schematic and the
layout. It is a ``[[fault]]`` of signoff/lna.toml on REF_ALONE_START, and
the run of section 9.1 caught it. Without XS1 the reference stays in the
zero-current state at ss_cold (start ratio 2.4e-6) and leaves it by
itself at the seven other corners, 0.9 to 1.9 us after the ramp
(``signoff sim signoff/lna.toml ref --schematic`` on a copy of the
sources of 5dc0a77 with the patch applied).

9.6 Mismatch
------------

In 40 mismatch samples at tt the feed's sigma over mean is 0.145 on the
extracted reference in the run of section 9.1, against the row's 0.05,
so REF_IBN_MM stands in signoff/pending. Rerun on the schematic with the
mismatch of all devices but one switched off (``mm_ok=0``), the feed's
sigma over mean is 0.096 with XN1 alone and 0.059 with XN2 alone. Those
runs were taken on the working sources just before 5dc0a77, whose pmos
mirror still had fingers of 2.5 um, and were not repeated. XP2 gives 0.010 and every other
device about 0.005 or less, so the threshold mismatch of the 1:K pair
sets it. Over the 40 samples on the extracted reference gm R runs from
0.87 to 1.36, and the least headroom falls under 50 mV in 6 samples, to
21.6 mV at worst, while HEAD and REF_HEAD are judged at the corners
only.

Area is the lever at the pairs' current density, and its cost is the
core's current. The core, the vcn branch and both resistors scaled
together by 4 (XN1 5 um, rs 1375 ohm, the feed ratio 2.25) gave 0.119 on
the schematic, and not the 0.07 that area alone predicts, because the
core current rose to 2.7 times and not 4 times, gm R fell to 0.91 and
HEAD to -9 mV (``signoff sim signoff/lna.toml ref dc --schematic
-D cells=build/study/ref_m4``, the cells written from design.toml of
5dc0a77 with those values scaled). The narrow single finger of XN1
(1.25 um against XN2's 2.5 um fingers) carries part of the present gm R,
so the reference must be sized again, with equal fingers on XN1 and XN2,
before it is scaled. That is open in ``review:reference_mismatch``.

10 Core block layout
====================

10.1 Layout
-----------

``lna`` is drawn by ``blocks/lna.py`` into build/gds/lna.gds (``make
gds``), beside cells/lna.spice, at the sizes of design.toml and in the
form it selects. Only the cdeg form is drawn. The picture below is written
from that GDS at 2a145ac by ``python -m farpaircells.picture
build/gds/lna.gds doc/figures/lna_layout.png --width 1200``, which notes
so in the PNG.

.. image:: figures/lna_layout.png
   :width: 100%

The signal runs from left to right. The gate-bias replica and its shift
resistors sit at the left edge on the centre line with the ``ibn`` and
``vcn`` pins, and ``inp`` and ``inn`` enter above and below them. The
stage-1 gate-bias array follows, then stage 1 as its ``neutcap`` cell:
the pair in its own p+ ring with both finger capacitors on its left, turned
so that the p half lies above the centre line. The drains leave the ring to
the right on Metal3 to the stage-1 load. The coupling capacitors lie above
and below the stage-2 gate-bias array. Stage 2 is one ``diffpair`` in its
ring for each side, the upper one mirrored into the lower, with its finger
capacitors between them on the centre line. The two degeneration
capacitors, the source resistors and the stage-2 load follow, and
``outp`` and ``outn`` run over the capacitors to the load and the right
edge.

Every common-centroid cell that holds both halves of a differential net
(the resistor arrays, the pairs and the capacitor combs) is turned so that
its halves lie on either side of the centre line. The resistor arrays with
two units in series have all four ports in one column, so their ``a`` and
``b`` ports do not mirror each other, and the tracks to them differ in
length by one unit pitch. The degeneration capacitors lie to the right of
the stage-2 cells on the centre line, not between them, because the finger
capacitors take that place. Both sources reach them by equal paths.

Metal3 runs along x and Metal4 along y. The drain and source tracks of
stage 1 stay on Metal3, off the substrate. The ``ibn`` feed runs on Metal5
along the centre line to the stage-2 gate-bias array. The ``cap_cmim``
plates are reached on Metal5 for the bottom plate and through a TopMetal1
tab and TopVia1 for the top plate. The bottom plate of each coupling
capacitor is on the stage-1 drain, and each degeneration capacitor has its
bottom plate on one source (section 7.11). The vdd and vss rails run along
the top and bottom edges, vdd outside, and Metal4 spines join them at the
loads, at the stage-1 tail and at the source resistors. Every ring is
strapped to vss: stage 1 and the source resistors through the tail and
source return that cross their ring, the loads by a Metal3 jumper to the
vss spine beside them, and every other ring by a Metal4 strap to a vss
rail. There is one ground net.

10.2 Floorplan
--------------

The placed cells are listed below, with their sizes in the block's frame
as drawn at 2a145ac.

==========================================  ===============  ========================================
cell                                        size (um)        holds
==========================================  ===============  ========================================
rppdarray_w2_l9p135_s1_p2_r2                16.86 x 18.48    XRSH, the shift resistors ibn to ibr
cascmirror_n1to2_w2p1_l0p13                 9.48 x 5.20      XM, the gate-bias replica
rppdarray_w2_l19p02_s2_p1_r2                24.26 x 18.48    XB1, 5 kohm from ibr to each input
neutcap_s1_w112                             23.51 x 31.92    XS1 and its finger capacitors, in its ring
rppdarray_w2_l6p29_s1_p2_r2                 14.65 x 18.48    XL1, 425 ohm from vdd to each drain
cmim (twice)                                29.20 x 29.20    XK1 and XK2, 28 x 28 um, 1180 fF
rppdarray_w2_l38p305_s2_p1_r2               43.54 x 18.48    XB2, 10 kohm from ibn to each stage-2 gate
neutcap_m2m3_w0p2_s0p21_n10_l8p865          10.49 x 10.38    the stage-2 finger capacitors
diffpair_w48_nf16 (twice)                   11.52 x 10.26    XS2P and XS2N, each in its ring
cmim (twice)                                54.70 x 27.95    XCDP and XCDN, 53.5 x 26.75 um each
rppdarray_w2_l0p965_s1_p4_r2                8.69 x 29.76     XR2, 40 ohm from each source to vss
rppdarray_w2_l8p295_s1_p2_r2                16.01 x 18.48    XL2, 555 ohm from vdd to each output
lna                                         298.03 x 102.88  all of the above, the rails and pins
==========================================  ===============  ========================================

The stage-1 capacitors are ``neutcap_m2m3_w0p2_s0p21_n10_l10p33``, 10
fingers of 0.2 um at 0.21 um on Metal2 and Metal3 (the geometry of
Capacitor geometry screen, section 6), each stating 43.82 fF against the
43.81 fF of design.toml, and the stage-2 capacitors state 37.75 fF. The
finger length is set from the sidewall statement (``lna.comb``). The
extracted capacitance is the subject of the issue on the extracted core
block.

10.3 DC tracks
--------------

Every track, contact row and via array that carries DC is sized by the
generator from the highest current of its branch over the eight corners
at 1.26 V, the top of the supply range (D5), against the DC current
densities of the SG13G2 Process Specification, section 2.15 Maximum
Current Densities, for 11 years at 105 C. These are 0.36 mA on Metal1 up
to 0.36 um wide and 1 mA/um above, 0.6 mA on Metal2 to Metal5 up to
0.3 um and 2 mA/um above, 0.3 mA a contact and 0.4 mA a via cut. An
rppd string carries 1.2 mA per um of width (section 2.8 Rppd). The
ratings are in ``blocks/ratings.py``, and the generator refuses a track
or an array smaller than its current asks, with the track, the current
and the width it needs in the message.

The branch currents are the committed table src/farpaircells/currents.toml,
written by ``python -m farpaircells.blocks.currents`` at 3d422a7. That
command runs the dc bench's circuit, the lna and cgm_bias schematics, at
each corner with its own sections and temperature and with the supply at
1.26 V, and reads the device and resistor currents at the operating point.
The table holds the schematic reference, whose feed lies about 1 % over
the extracted one's (section 9.3). Crossings outside the eight corners
are not in it. The generator takes each branch's highest value times
1.10. The block then is sized for 8.30 mA, over the 7.94 mA that the
design review gives for the ff crossing at 85 C with low-sheet rppd at
1.26 V (finding D5), and over the extracted reference's ratio errors of
up to 3.5 % (section 9.3).

=============  ===============================================  ==========  ==============  ============
branch         current                                          highest     corner          sized for
                                                                (mA)                        (mA)
=============  ===============================================  ==========  ==============  ============
stage1         drain current of one stage-1 side                2.106       ss_hot_rlow     2.316
tail1          stage-1 source return, both sides                4.211       ss_hot_rlow     4.632
stage2         one stage-2 side, both devices of its pair       1.666       ss_hot_rlow     1.832
degeneration   one stage-2 source resistor                      1.666       ss_hot_rlow     1.832
replica        current into the lna's ibn pin                   0.208       ss_hot_rlow     0.228
block          lna supply current from its vdd pin              7.543       ss_hot_rlow     8.297
=============  ===============================================  ==========  ==============  ============

The primitives take the current as a parameter, and with none they are
drawn exactly as their test cells. The stage-1 pair's drain straps are
1.16 um of Metal3 and its tail strap 2.345 um, wide enough for 6 Via2
cuts on each row's bus, and its Metal2 buses are 0.335 um for the drains
and 0.6 um for the tail, from the larger side's current at each strap.
The stage-2 pair carries half a side in each device, on 0.705 um drain and
1.115 um tail straps over 0.2 um buses. The stage-1 load's tracks are
1.16 um of Metal2, and every other array keeps its 1 um tracks. Each rppd
head is one contact bar, rated as the 6 square contacts that fit along it
at Cnt.b (1.8 mA against 1.16 mA at most in one string).

``python -m farpaircells.blocks.lna --tracks`` at 5c07156 lists the 65
tracks and cut arrays of the block that the generator checked, with their
current and rating. The tightest are listed below.

===================  =========  ===============  ==========  ==========
track                layer      width or cuts    current     rating
                                                 (mA)        (mA)
===================  =========  ===============  ==========  ==========
stage-1 drains       Metal3     1.16 um          2.316       2.320
stage-1 tail         Metal3     2.345 um         4.632       4.690
stage-1 vdd          Metal3     2.32 um          4.632       4.640
stage-2 vdd          Metal3     1.835 um         3.665       3.670
source resistors     Metal3     1.835 um         3.665       3.670
vss and vdd spines   Metal4     2.32 um          4.632       4.640
rails                Metal3     5 um             8.297       10.000
stage-1 load ports   Via2       9 cuts           2.316       3.600
===================  =========  ===============  ==========  ==========

tests/test_ratings.py holds the ratings: a track and a cut count just
under and just over the current they carry, the narrow band of each metal,
and a missing, unreadable or garbled current table, which fails. Its
ngspice case measures tt again and matches the table within 0.5 %.
tests/test_dc_sizing.py holds the primitives' sizing, each bus against
the side currents summed independently of the generator, and
tests/test_lna_layout.py the block's tracks and the highest current
picked from two corners given in both orders.

10.4 Guard rings
----------------

``make check-guardring`` includes build/gds/lna.gds. The check finds
four rings with gates in the block and judges each pair against its own
ring: stage 1 round 116 gates with 156 contacts, each stage-2 side round
36 gates with 82 contacts, and the replica round 14 gates with 54
contacts. Each reaches the top cell's ``vss`` pin through metal. The
rings of the resistor arrays hold no gate, so the check does not judge
them.

Four planted faults, each a patch to a copy of ``blocks/lna.py`` that
says in its first lines that it is a deliberate test bug, are
``[[fault]]`` entries of signoff/lna.toml with ``command = "make
check-guardring"``. Each must make the check fail.

============================  ===========================================================  ==========================================
fault                         patch                                                        the check reports
============================  ===========================================================  ==========================================
lna_guardring_open_activ      one grid step cut across the ring's Activ round each pair    no closed p+ loop round 188 of 202 gates
lna_guardring_open_psd        the same across its pSD                                      no closed p+ loop round 188 of 202 gates
lna_guardring_open_metal1     the same across its Metal1, a quarter along one side         no closed Metal1 loop round each of the three pairs
lna_guardring_strap           the upper stage-2 ring's Metal4 strap to the vss rail left   that ring reaches no ground pin
                              out
============================  ===========================================================  ==========================================

The cuts are placed away from the block's own ring taps, since a tap's
Metal1 landing in the top cell would bridge a cut under it. Both
stage-2 sides are instances of one diffpair cell, so one cut opens both
rings.

10.5 Checks and extraction
--------------------------

In the run ``signoff run signoff/lna.toml`` at 2a145ac, drc found no
violation in lna on the kit's deck. signoff runs the density rules only
on a cell marked ``density = true`` and runs no antenna rules, so neither
was judged. lvs matched 58 devices and the 8 ports with their sizes,
among them both halves of the degeneration capacitor with their
orientation. pex (Magic, ``parasitics = "rc"``) wrote 840.2 fF and 1882
resistors of wiring beside 202 MOS fingers, 40 rppd units and 4
``cap_cmim``. The area is 30661 um2 (``lna.area_um2``). The faults group
caught all five faults, the four of section 10.4 and the reference's
start-up fault.

Every row of the block now runs on the extracted netlists of lna and
cgm_bias. The worst figure of each limited row over the eight corners
(40 samples for B6_mc) in that run is listed below.

=========  ================  ==============  ==============  =====
row        limit             extracted       at              met
=========  ================  ==============  ==============  =====
B1         <= 8 mA           6.98 mA         ss_hot_rlow     yes
B2         >= 14 dB          10.63 dB        ss_hot          no
B3         >= 2 GHz          1.83 GHz        ss_cold         no
B4         <= 6 dB           4.99 dB         ss_hot          yes
B5         >= 1              1.234           ss_cold         yes
B6         <= -25 dB         -66.5 dB        ff_cold_rhigh   yes
B6_mc      <= -25 dB         -67.8 dB        tt, sample 4    yes
HEAD       >= 50 mV          42.5 mV         ss_cold         no
DCB_S21    >= 14 dB          10.63 dB        ss_hot          no
DCB_NF     <= 6 dB           4.99 dB         ss_hot          yes
DCB_MU     >= 1              1.234           ss_cold         yes
CM_MU      >= 1              1.246           ss_cold         yes
CM_KICK    <= 0.1            9.2e-4          ss_cold         yes
=========  ================  ==============  ==============  =====

B3 misses at ss_cold, ss_hot and ff_cold_rhigh (1.83, 1.95 and
1.96 GHz). HEAD falls under 50 mV at seven corners, every time on the
replica's mirror device. The reference's rows stand as in section 9.3.
The misses and their figures are in signoff/pending.

The first drawing read 9.29 dB of S21 and 6.33 dB of NF at ss_hot
(``signoff run signoff/lna.toml`` on the working sources just before
2a145ac). Its input and output lines were 0.3 um wide, and its
degeneration capacitors lay beyond the stage-2 load. The wire
resistances of the extracted netlist (the ``Rw`` elements of
build/signoff/lna/netlists/lna.spice) were solved by a script outside the
project, with the other device terminals of the net joined. The inputs
had 58 ohm from the pin to the stage-1 gates, the outputs 47 ohm from the
drains to the pin, and each degeneration capacitor's terminals 12 to
20 ohm to the pair's sources and the source resistor. With 2 um input,
output and source tracks, 1 um gate tracks on stage 2 and the capacitors
beside the stage-2 cells, the same sums on the netlist of the run at
2a145ac, and again of the run at 5c07156, are 17.6, 8.5 and 8 ohm, and
S21 rose to 10.63 dB and NF fell to 4.99 dB.

The two-tone and kick benches take 20 ps as their largest step, in
place of 5 and 10 ps. On the extracted block at tt and ss_hot the
two-tone figures moved by 0.011 dB at most, and at tt and ss_cold the
kick figures by 1.2 % at most, from runs at both steps on copies of the
run folders of the first drawing. The whole lna run took 8.0 minutes on
8 cores, against 16.7 minutes with the shorter steps on the first
drawing.
