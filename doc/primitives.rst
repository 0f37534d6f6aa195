=====================================
farpaircells primitives: datasheet
=====================================

The primitives are drawn by klayout.db generators in
src/farpaircells/cells/, each of which writes build/gds/CELL.gds and
cells/CELL.spice in one call. Every test cell is signed off by
``signoff run signoff/primitives.toml``: zero DRC errors in the kit's
KLayout deck, an LVS match by Magic and netgen, and the characterisation
rows below on the extracted netlist at the seven corners of the
specification. Figures quoted here come from ``signoff run
signoff/primitives.toml`` of 2026-12-22 on the revision that set the bus
order of section 2.1 (its report.json and extracted netlists under
build/signoff/primitives), and the later runs of that day gave the same
figures.

1 Guard ring
============

1.1 Construction
----------------

The ring is a closed P+ substrate tap round a rectangular hole. Activ and
Metal1 are drawn as four bars of equal width, the top and bottom bars
spanning the corners, so each layer forms one loop. pSD covers the tap with
the pSD.c1 enclosure of 0.03 um on both edges. One row of contacts runs
along the centre line of every side, at the stated pitch or a little more
so that both ends of each side carry a contact. The Metal1 loop carries the
label of the ring's net (``vss`` by default).

The ring is a wire to the substrate in LVS, so its subcircuit holds no
device. signoff's LVS refuses a schematic without a device, and every ring
test cell therefore holds one nmos (1 um by 0.13 um) in its hole as a
fixture, with its drain, gate and source labelled.

1.2 Parameters
--------------

The generator takes the parameters below. A value off the 5 nm grid, or
under the limit shown, raises ``RuleError`` naming the rule, and nothing is
written.

=============  =======================================  ==============================
parameter      meaning                                  least value
=============  =======================================  ==============================
``width``      hole, inner Activ edge to edge, x        above 0
``height``     hole, y                                  above 0
``ring``       Activ and Metal1 width of each side      0.30 um (Cnt.a + 2 Cnt.c)
``pitch``      contact pitch along the ring             0.34 um (Cnt.a + Cnt.b)
``net``        label of the ring's net                  a supply name
=============  =======================================  ==============================

1.3 Test cells
--------------

The test cells below were signed off, with the area that signoff reported.

=======================  ===========  ======  =======  ===========
cell                     hole (um)    ring    pitch    area (um2)
=======================  ===========  ======  =======  ===========
guardring_3x3_r0p36      3 x 3        0.36    0.50     14.3
guardring_8x5_r0p5       8 x 5        0.50    0.60     54.9
guardring_20x12_r1       20 x 12      1.00    0.40     310.2
=======================  ===========  ======  =======  ===========

1.4 Layout check
----------------

``python -m farpaircells.checks.guardring FILE.gds ...`` (``make
check-guardring`` on every test cell) judges the ring in a GDS. The p+ tap
(Activ in pSD, not in nSD) and the Metal1 ring must each form one closed
loop with every gate of the cell inside its outer edge. A strap across the
hole, which splits it in two, is allowed. Every point of the tap loop
must lie within 1 um of a contact under the Metal1 loop, and the Metal1
loop must carry exactly one label, which must name a supply net (vss, vdd,
gnd, avss, avdd, dvss or dvdd). The last line is ``guardring: PASS`` or
``guardring: FAIL``, and a missing, garbled or incomplete file fails with
exit code 2. tests/test_guardring_check.py holds its cases, among them a
gap of 1 nm and of 5 nm in Activ alone, in pSD alone and in Metal1 alone.

2 Differential pair
===================

2.1 Construction
----------------

Each row of the pair is one kit ``nmos`` PCell with ``ng`` = 4u + 2
fingers, where u is the count of two-finger units of each device in that
row. Two gates of the same device share a drain, and every other diffusion
is the common source (``tail``). The first and last fingers of every row
are dummies with their gate on ``vss`` and both diffusions on ``tail``.

The units are placed on one centroid in x and y. With an even row count
the units alternate, and each row is the previous one with the devices
exchanged, so the array is symmetric under a half turn. A single row uses
the ABBA order, which needs an even unit count. The rows of the test cells
are listed in section 2.4 (A is the ``p`` device).

Gates of the ``p`` device and the dummies are contacted below their row,
gates of the ``n`` device above it, each on a Metal1 gate bus. Three Metal2
buses run along every row over the diffusion, with a Via1 on each strip of
their own net. From the bottom they carry ``dn``, ``tail`` and ``dp``, so
that each drain bus has the tail on one side and the other device's gate
bus on the other, and the wiring of the two halves is the same. Five Metal3 straps (``gp``,
``dp``, ``tail``, ``dn``, ``gn``) join the rows and carry the port labels.
The guard ring of section 1 surrounds the pair 0.6 um clear of its routing,
and Metal1 ties run from the dummy gates to the ring.

2.2 Ports
---------

The subcircuit has the ports below, in this order.

========  =========================================================
port      function
========  =========================================================
``dp``    drain of the ``p`` device
``dn``    drain of the ``n`` device
``gp``    gate of the ``p`` device
``gn``    gate of the ``n`` device
``tail``  common source and the dummies' diffusions
``vss``   guard ring, substrate, dummy gates
========  =========================================================

The devices are written as one ``sg13_lv_nmos`` instance each with
``ng`` fingers, never with ``m=``.

2.3 Parameters
--------------

The generator takes the parameters below. Each bad value raises
``RuleError`` naming the rule or the reason, and nothing is written.

==========  =====================================  =========================================
parameter   meaning                                refused when
==========  =====================================  =========================================
``w``       width of each device, um               not above 0
``nf``      fingers of each device                 not a positive integer
``rows``    rows of units                          not a positive integer
``l``       channel length, um                     under Gat.a1 (0.13 um), off the 5 nm grid
finger      ``w / nf``                             off the 10 nm grid, under Act.a (0.15 um),
                                                   or under 1.22 um for the three Metal2 buses
units       ``nf / (2 rows)``                      not an integer, odd with an odd row count,
                                                   or too few for the five Metal3 straps
==========  =====================================  =========================================

The 10 nm finger grid follows from the kit's PCell, which draws fingers
under 0.3 um that are no multiple of 10 nm without contacts.

2.4 Test cells
--------------

The test cells below were signed off. The 60 um and 80 um cells are the
stage-1 and stage-2 sizes of the core block's first numbers.

==================  =======  ====  =====  ============  ==============================  ===========
cell                w (um)   nf    rows   finger (um)   row order                       area (um2)
==================  =======  ====  =====  ============  ==============================  ===========
diffpair_w8_nf4     8        4     1      2.0           ABBA                            37.4
diffpair_w16_nf8    16       8     2      2.0           ABAB / BABA                     61.5
diffpair_w60_nf24   60       24    4      2.5           ABABAB / BABABA, twice          158.5
diffpair_w80_nf32   80       32    4      2.5           ABABABAB / BABABABA, twice      192.6
==================  =======  ====  =====  ============  ==============================  ===========

2.5 Characterisation bench
--------------------------

benches/diffpair.sp runs on the extracted netlists of all four pairs at
once. Each device carries 20 uA per um, which is the stage-1 density of
1.2 mA a side in 60 um, from an ideal tail source. The drains are held
0.36 V under the supply, where a 300 ohm stage-1 load would put them, and
the gates sit at 0.7 V common mode. A differential sweep of +-20 mV gives
gm at balance as the slope of the drain-current difference, and the input
offset as the input at which the two drain currents are equal. The bench
prints gm per um of device width and the offset times sqrt(W L).

2.6 Rows and their reasons
--------------------------

The pair's own rows are listed below. They hold at every size.

=============  ==============================  ==============  ==================================
row            figure                          limit           condition
=============  ==============================  ==============  ==================================
DP_GM_*        ``dp.gmw_*``                    >= 0.19 mS/um   20 uA/um, every corner
DP_OS_*        ``dp.avt_*``                    <= 8 mV um      sigma of 40 mismatch samples, tt
=============  ==============================  ==============  ==================================

**Transconductance.** The first numbers of the core block reach 15.3 dB of
S21 at tt against the 14 dB of B2, a margin of 1.3 dB. At low frequency
S21 goes with the product of the two stages' gm at fixed loads, and both
stages run at nearly the same density, so each stage may lose at most
1 - 10^(-1.3/40) = 7.2 % of its tt gm before B2 is gone. The bench gives
0.2035 mS/um at tt for the stage-1 size, so the floor is
0.928 x 0.2035 = 0.189 mS/um, rounded to 0.19 mS/um. A lower value must be
made up by current, which B1 leaves little room for.

**Offset.** The offset of stage 1 unbalances the two halves in two ways.
Their gm differs by up to (gm/Id) Vos, which is 10.2 /V x Vos at the
stage-1 bias (12.2 mS at 1.2 mA a side on this bench), and a 3-sigma gm
imbalance of 10 % converts common-mode signal and upsets the balance that
the cross-coupled neutralization relies on. That gives sigma(Vos) <= 3.3 mV
at the stage-1 area of 60 um x 0.13 um, or 9.2 mV um once multiplied by
sqrt(W L). The drains also move apart by gm RL Vos, which at 3 sigma must
stay within 20 mV of the 50 mV headroom margin at ss_hot, and with a 300
ohm load this allows 3.6 mV, or 10 mV um. The limit is set at 8 mV um,
under both, to leave room for the imbalance that the block's routing adds.

2.7 Results
-----------

The signed-off run gave the figures below. The gm rows are worst at
ss_hot, and the offset rows are the sigma of 40 fixed-seed samples at tt.

==================  =================  ==================  ========================
cell                least gm (mS/um)   best gm (mS/um)     sigma of offset (mV um)
==================  =================  ==================  ========================
diffpair_w8_nf4     0.1911             0.2166              6.02
diffpair_w16_nf8    0.1911             0.2166              4.86
diffpair_w60_nf24   0.1920             0.2176              4.51
diffpair_w80_nf32   0.1920             0.2176              5.82
==================  =================  ==================  ========================

Note that the least gm is within 1 % of its floor at ss_hot. The sizing
of the core block must therefore treat 0.19 mS/um at 20 uA/um as the
device's real value at that corner, not as a margin. With 40 samples the
sigma of the offset is itself uncertain by about 11 % (one sigma), which
is of the order of the spread between the four sizes.

2.8 Extracted wiring
--------------------

The coupling capacitances below were read from the extracted netlists of
the same run (build/signoff/primitives/netlists). A drain's coupling to its
own gate adds to the device's Cgd, and its coupling to the other gate
neutralizes part of it, so the core block's capacitor must cancel the
difference. The halves of the 60 um and 80 um pairs agree within 0.2 %,
and those of the single-row 8 um pair within 2 %.

==================  ===========  ===========  ===========  ===========  ============
cell                dp-gp (fF)   dn-gn (fF)   dp-gn (fF)   dn-gp (fF)   d-tail (fF)
==================  ===========  ===========  ===========  ===========  ============
diffpair_w8_nf4     0.524        0.515        0.202        0.183        2.55
diffpair_w60_nf24   2.834        2.838        0.984        0.988        15.48
diffpair_w80_nf32   3.172        3.168        1.232        1.228        19.59
==================  ===========  ===========  ===========  ===========  ============

An earlier bus order (``tail``, ``dp``, ``dn``) gave 15.4 fF from ``dp`` to
the tail and 9.0 fF from ``dn`` in the 60 um pair, and 7.3 fF between the
drains, which unbalanced the two drain poles.

3 Planted fault
===============

tests/faults/guardring_open.patch cuts one 5 nm gap across each layer of
the ring (Activ on the right side, pSD on the left side, Metal1 on the top
side). It is listed as ``guardring_open`` under ``[[fault]]`` in
signoff/primitives.toml, whose run applies it to a copy, rebuilds the test
cells with ``make gds`` and runs ``make check-guardring``, which must print
``guardring: FAIL``. In the signed-off run it failed all seven cells.
