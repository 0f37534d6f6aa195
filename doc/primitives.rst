=====================================
farpaircells primitives: datasheet
=====================================

The primitives are drawn by klayout.db generators in
src/farpaircells/cells/, each of which writes build/gds/CELL.gds and
cells/CELL.spice in one call. Every test cell is signed off by
``signoff run signoff/primitives.toml``: zero DRC errors in the kit's
KLayout deck, an LVS match by Magic and netgen, and the characterisation
rows below on the extracted netlist at the eight corners of the
specification. Every test cell is extracted with wire resistance as well
as capacitance (``parasitics = "rc"``). Magic's resistance extraction
fails on some cells with no MOS device, but all twenty test cells were
extracted with "rc" in the run of section 4.7, the resistor arrays and
the ring cells among them. Figures quoted here come from
``signoff run signoff/primitives.toml`` of 2026-12-22 on the layout
sources of commit 331f862 (its report.json, spec/values.csv and extracted
netlists under build/signoff/primitives), unless a section names another
run.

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
``tap``        ``p`` for a substrate tap under pSD, or  ``p`` or ``n``
               ``n`` for a well tap with one NWell
               0.24 um (NW.e) round the ring and its
               hole, as round a pmos mirror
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
check-guardring`` on every test cell) judges every p+ ring in the top
cell of a GDS. Each gate (GatPoly over Activ) outside NWell must lie
inside a closed loop of p+ tap, which is Activ inside pSD and outside nSD
and NWell, and each gate is judged against the innermost loop round it,
so a block with one ring round each pair is judged ring by ring. Gates
inside NWell are pmos devices in their own well and are not judged, and
a cell with no gate outside NWell fails as having nothing to guard. Every loop that holds gates must
have its own closed Metal1 loop within its outline, and every ring contact
must lie under that Metal1 loop. Every point of the tap loop must lie
within 1 um of a contact. A corner touch never closes a loop, a strap
across the hole is allowed, and a gap of 1 nm in any one layer fails the
cell.

The hole of the innermost loop round a gate must hold no other p+ tap
within its bounding box. A pair whose own ring is opened inside an outer
ring leaves the open tap in the outer ring's hole, so its gates fail
instead of passing on the outer ring, whether the open tap touches the
outer ring or not. A closed ring round a whole block therefore never
stands in for the ring of a pair. A gate placed between an inner ring and
an outer one fails for the same reason, because it has no ring of its own.
One case is a listed miss (pending row ``test:guardring_tied_ring``). A
closed pair ring that is joined to an outer ring by a p+ strap without
Metal1 on it fails, because the joined tap is judged as one loop, and the
contacts of the pair's ring do not lie under the outer Metal1 loop. The
block's layout must therefore put Metal1 over any p+ strap between rings.

The ring's Metal1 is traced through the metals and vias from Metal1 to
TopMetal2, and its net must carry a pin label of the top cell whose name
is a ground (vss, gnd, avss or dvss, or the names given with
``--ground``). A p+ tap on vdd would short the supply to the substrate.
Labels inside subcells are not read, because every ring instance keeps its
generator's own vss label when its strap to the block's ground is cut. A
ring on vdd, on a signal net, on a net with two different names or on a
net with no top-cell label fails. The last line is ``guardring: PASS`` or
``guardring: FAIL``, and a missing, garbled or incomplete file fails with
exit code 2. tests/test_guardring_check.py holds its cases, among them a
gap of 1 nm and of 5 nm in Activ alone, in pSD alone and in Metal1 alone,
a ring on vdd, and blocks of 8 um pairs built by
tests/cases/guardring_cells.py. Two pairs are tested whole, with one ring
opened in each layer in turn and with one strap to the top cell's vss pin
cut. The same two pairs inside one more closed ring round the block pass
whole and fail with one ring opened in Activ, in pSD or in Metal1. A
single pair opened in one layer or in all three fails inside an outer
ring, and so does a pair opened in Activ or pSD whose ring is joined to
the outer ring by a p+ strap. A gate between two nested closed rings
fails.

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
bus on the other, and the wiring of the two halves is the same. Five
Metal3 straps (``gp``, ``dp``, ``tail``, ``dn``, ``gn``) join the rows and
carry the port labels. With two or more rows they lie 0.7 um apart, and a
strap that passes over a drain strip of one device in one row passes over
the other device's strip in the next. A single row has no such partner, so
there the straps lie one finger pitch (0.51 um) apart round the middle tail
strip, which puts both gate straps over tail strips. The first layout of
the 8 um pair had both gate straps over ``dp`` strips, and the first "rc"
run of 2026-12-22, on the sources of commit 9fc5761, gave 0.202 fF from
``dp`` to ``gn`` against 0.183 fF from ``dn`` to ``gp``. The guard ring
of section 1 surrounds the pair 0.6 um clear of its routing, and Metal1
ties run from the dummy gates to the ring.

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

===========  =====================================  =========================================
parameter    meaning                                refused when
===========  =====================================  =========================================
``w``        width of each device, um               not above 0
``nf``       fingers of each device                 not a positive integer
``rows``     rows of units                          not a positive integer
``l``        channel length, um                     under Gat.a1 (0.13 um), off the 5 nm grid
finger       ``w / nf``                             off the 10 nm grid, under Act.a (0.15 um),
                                                    or under 1.22 um for the three Metal2 buses
units        ``nf / (2 rows)``                      not an integer, odd with an odd row count,
                                                    or too few for the five Metal3 straps
``current``  DC of each device at its highest, mA   negative, or given to a single row, or
                                                    with buses too wide for the finger
===========  =====================================  =========================================

The 10 nm finger grid follows from the kit's PCell, which draws fingers
under 0.3 um that are no multiple of 10 nm without contacts.

Without a current the pair is drawn as its test cells, with 0.3 um straps
and 0.2 um buses. With one, the generator sizes the drain straps for the
current and the tail strap for twice it, on Metal3 and with enough Via2
cuts on each row's bus, and each Metal2 bus for the larger side's current
at its strap, against the ratings of the SG13G2 Process Specification,
section 2.15 (the core block's datasheet, section 10.3). The gate straps
carry no DC and stay 0.3 um wide.

2.4 Test cells
--------------

The test cells below were signed off. The 60 um and 80 um cells are the
stage-1 and stage-2 sizes of the core block's first numbers.

==================  =======  ====  =====  ============  ==============================  ===========
cell                w (um)   nf    rows   finger (um)   row order                       area (um2)
==================  =======  ====  =====  ============  ==============================  ===========
diffpair_w8_nf4     8        4     1      2.0           ABBA                            38.2
diffpair_w16_nf8    16       8     2      2.0           ABAB / BABA                     61.5
diffpair_w60_nf24   60       24    4      2.5           ABABAB / BABABA, twice          158.5
diffpair_w80_nf32   80       32    4      2.5           ABABABAB / BABABABA, twice      192.6
==================  =======  ====  =====  ============  ==============================  ===========

2.5 Characterisation benches
----------------------------

benches/diffpair.sp runs on the extracted netlists of all four pairs at
once. Each device carries 20 uA per um, which is the stage-1 density of
1.2 mA a side in 60 um, from an ideal tail source. The drains are held
0.36 V under the supply, where a 300 ohm stage-1 load would put them, and
the gates sit at 0.7 V common mode. A differential sweep of +-20 mV gives
gm at balance as the slope of the drain-current difference, and the input
offset as the input at which the two drain currents are equal. The bench
prints gm per um of device width, the offset times sqrt(W L), and the
magnitude of the offset in mV. Under mismatch the offset is the random
one, and without it the offset is the systematic one that the wiring's
resistance leaves.

An offset outside the sweep has no crossing to measure. The deck then
takes it where the tangent at the nearer end of the sweep crosses zero,
or at that end if the slope there is not positive, so that it still
prints a figure past 20 mV, which fails DP_VOS and, as a sample, DP_OS.
The tangent overstates a far offset and is close just past the end. In a
run of the deck on the schematic netlists at tt, a source in series with
one gate of the 8 um pair read 285 mV for 200 mV and 30.01 mV for 30 mV.
An offset inside the sweep is measured as before. The 48 spec items of
``signoff run signoff/primitives.toml`` on commit 4645594, before the
deck was changed, and on commit e95e966, after it, read the same. ``test_offset_past_the_sweep_prints_a_failing_figure`` in
tests/test_diffpair_bench.py plants 21 and 30 mV of either sign.

The bench ``bal_w*`` of each pair is ``python -m
farpaircells.benches.balance CELL``, which reads the extracted netlist
that signoff gives in ``$SIGNOFF_NETLIST``. It sums the coupling
capacitors between every pair of nets of the cell, taking the pieces
NET__* of the resistance extraction as their net, and prints the couplings
C(dp,gp), C(dn,gn), C(dp,gn) and C(dn,gp) in fF with two balance figures,
each the difference of two couplings over their mean.

========================  ==============================================
figure                    definition
========================  ==============================================
``own_pct``               \|C(dp,gp) - C(dn,gn)\| over their mean, %
``cross_pct``             \|C(dp,gn) - C(dn,gp)\| over their mean, %
========================  ==============================================

The capacitances do not depend on the corner, so the bench runs once. A
missing netlist, a missing subcircuit, a capacitor line that cannot be
read, a negative value or a pair with no coupling on either side makes it
exit with code 2. tests/test_balance.py holds its cases, and
tests/test_diffpair_wiring.py compares it on a fresh extraction of the
60 um pair with the table of section 2.8.

2.6 Rows and their reasons
--------------------------

The pair's rows are listed below. They hold at every size and stand in
the locked signoff/primitives.limits.toml.

================  ==============================  ==============  ==================================
row               figure                          limit           condition
================  ==============================  ==============  ==================================
DP_GM_*           ``dp.gmw_*``                    >= 0.19 mS/um   20 uA/um, every corner
DP_OS_*           ``dp.avt_*``                    <= 8 mV um      sigma of 40 mismatch samples, tt
DP_VOS_*          ``dp.vos_*``                    <= 0.9 mV       no mismatch, every corner
DP_BAL_OWN_*      ``bal_w*.own_pct``              <= 3 %          extracted wiring
DP_BAL_CROSS_*    ``bal_w*.cross_pct``            <= 15 %         extracted wiring
================  ==============================  ==============  ==================================

**Transconductance.** The floor was derived from the first numbers of the
core block, which gave 15.3 dB of S21 at tt against the 14 dB of B2, a
margin of 1.3 dB. At low frequency S21 goes with the product of the two
stages' gm at fixed loads, and both stages run at nearly the same density,
so each stage could lose at most 1 - 10^(-1.3/40) = 7.2 % of its tt gm.
The bench gave 0.2035 mS/um at tt for the stage-1 size in the sign-off
run that set the floor, with capacitance alone extracted, so the floor is
0.928 x 0.2035 = 0.189 mS/um, rounded to 0.19 mS/um. The 15.3 dB figure
was later traced to 200 ohm differential ports, and between the 100 ohm
ports of the specification the same circuit gives 10.4 dB (architecture,
section 3). The row stands unchanged in the locked file, and B2 has no
margin left to give away, so 0.19 mS/um at 20 uA/um is the least gm that
the sizing may count on at ss_hot.

**Random offset.** The offset of stage 1 unbalances the two halves in two
ways. Their gm differs by up to (gm/Id) Vos, which is 10.2 /V x Vos at the
stage-1 bias (12.2 mS at 1.2 mA a side on this bench), and a 3-sigma gm
imbalance of 10 % converts common-mode signal and upsets the balance that
the cross-coupled neutralization relies on. That gives sigma(Vos) <= 3.3 mV
at the stage-1 area of 60 um x 0.13 um, or 9.2 mV um once multiplied by
sqrt(W L). The drains also move apart by gm RL Vos, which at 3 sigma must
stay within 20 mV of the 50 mV headroom margin at ss_hot, and with a 300
ohm load this allows 3.6 mV, or 10 mV um. The limit is set at 8 mV um,
under both, to leave room for the imbalance that the block's routing adds.

**Systematic offset.** The layout's own offset takes one tenth of the 10 %
gm imbalance that the random offset may cause, so it may unbalance the
halves' gm by 1 %. gm/Id at 20 uA/um is highest at ss_cold, 0.2219 mS/um
over 20 uA/um or 11.1 /V, and 1 % of gm there is 0.90 mV of offset, which
sets the limit at 0.9 mV.

**Coupling balance.** The wiring couples each drain to its own gate, which
adds to the device's Cgd, and to the other gate, which adds to the
neutralization capacitor. The +-20 % tolerance on Cn moves both capacitors
of a stage together, because they are mirror images in one cell, while an
imbalance of the pair's wiring moves the two halves apart. That imbalance
is held to 1 % of the device's Cgd, a twentieth of the Cn tolerance. At
the least NMOS Miller capacitance of the process specification (0.32 fF/um,
section 2.1), the 8 um pair has 2.56 fF of Cgd, and 1 % of it is 0.0256 fF.
Over its own coupling of 0.850 fF this is 3.0 %, and over its cross
coupling of 0.171 fF it is 15 %. The 8 um pair has the largest wiring share
of its Cgd among the test sizes, so these limits hold the rule at every
size. A new size must be checked against the rule, not against the
percentages.

2.7 Results
-----------

The table below gives the least and the greatest gm over the eight
corners, the sigma of the random offset over 40 fixed-seed samples at tt,
and the largest systematic offset over the eight corners. The gm rows are
least at ss_hot (equal to ss_hot_rlow, whose only change is the rppd
corner) and greatest at ss_cold. The systematic offset is largest at
ss_hot.

==================  ===============  ===============  ======================  ====================
cell                least gm         greatest gm      sigma of offset         systematic offset
                    (mS/um)          (mS/um)          (mV um)                 (mV)
==================  ===============  ===============  ======================  ====================
diffpair_w8_nf4     0.19018          0.22028          6.02                    0.306
diffpair_w16_nf8    0.19067          0.22093          4.86                    0.0045
diffpair_w60_nf24   0.19131          0.22191          4.51                    0.0168
diffpair_w80_nf32   0.19121          0.22181          5.83                    0.0222
==================  ===============  ===============  ======================  ====================

The pair's figures at ss_cold (ss, -40 C, 1.14 V), the headroom corner of
the core block, are given below.

==================  =============  ====================
cell                gm (mS/um)     systematic offset
                                   (mV)
==================  =============  ====================
diffpair_w8_nf4     0.22028        0.301
diffpair_w16_nf8    0.22093        0.0033
diffpair_w60_nf24   0.22191        0.0123
diffpair_w80_nf32   0.22181        0.0161
==================  =============  ====================

The wire resistance costs gm through the source wiring. The table below
sets gm per um at ss_hot with capacitance alone beside the figure with
resistance as well. The "c" column is a run of the same configuration
with ``parasitics = "c"`` on the same layout sources, made for this table
only.

==================  =================  =================  ==========
cell                "c" (mS/um)        "rc" (mS/um)       change
==================  =================  =================  ==========
diffpair_w8_nf4     0.19113            0.19018            -0.50 %
diffpair_w16_nf8    0.19113            0.19067            -0.24 %
diffpair_w60_nf24   0.19203            0.19131            -0.37 %
diffpair_w80_nf32   0.19203            0.19121            -0.43 %
==================  =================  =================  ==========

Note that the least gm lies within 0.1 % of its floor at ss_hot once the
wire resistance is counted. The sizing of the core block must therefore
treat 0.19 mS/um at 20 uA/um as the device's real value at that corner,
not as a margin. With 40 samples the sigma of the offset is itself
uncertain by about 11 % (one sigma), which is of the order of the spread
between the four sizes.

The systematic offset of the single-row 8 um pair comes from its source
wiring. Each source strip has one Via1 to the tail bus. In the ABBA row the
two end strips carry one ``p`` finger each, while every other strip carries
two fingers, so the ``n`` device sees the larger mean drop. With "c" alone
the same bench gives under 1e-7 mV for every size. Pairs of two or more
rows exchange the devices from row to row and stay under 0.025 mV.

2.8 Extracted wiring
--------------------

The coupling capacitances below were summed by the balance bench's reader
(``couplings`` of farpaircells.benches.balance, which also gives the tail
columns that the bench does not print) from the extracted netlists of the
run named at the head of this datasheet (build/signoff/primitives/netlists). A drain's coupling to its own gate adds
to the device's Cgd, and its coupling to the other gate neutralizes part
of it, so the core block's capacitor must cancel the difference.

==================  ===========  ===========  ===========  ===========  ===========  ===========
cell                dp-gp (fF)   dn-gn (fF)   dp-gn (fF)   dn-gp (fF)   dp-tail      dn-tail
                                                                        (fF)         (fF)
==================  ===========  ===========  ===========  ===========  ===========  ===========
diffpair_w8_nf4     0.850        0.850        0.174        0.167        2.893        2.894
diffpair_w16_nf8    1.091        1.088        0.391        0.388        5.127        5.127
diffpair_w60_nf24   2.834        2.838        0.984        0.988        15.479       15.479
diffpair_w80_nf32   3.172        3.168        1.232        1.228        19.585       19.585
==================  ===========  ===========  ===========  ===========  ===========  ===========

The balance figures of these netlists are given below.

==================  ===============  ===============
cell                own_pct (%)      cross_pct (%)
==================  ===============  ===============
diffpair_w8_nf4     0.046            4.18
diffpair_w16_nf8    0.32             0.78
diffpair_w60_nf24   0.16             0.41
diffpair_w80_nf32   0.14             0.33
==================  ===============  ===============

The 8 um pair's gate straps now lie over tail strips (section 2.1). Against
the run on commit 9fc5761 named in that section, this took its own balance
from 1.7 % to 0.05 % and its cross balance from 9.9 % to 4.2 %, at the cost of 0.33 fF more coupling from each drain to its own
gate, because the gate straps now run beside the drain straps at 0.21 um.
A trial layout with each drain strap over a strip of its own device,
extracted with ``signoff extract``, gave 0.25 % and 0.96 %, but moved dp-tail to 2.23 fF against 2.90 fF for
dn-tail, an imbalance of the two drain poles that the bus order of
section 2.1 was chosen to avoid. That placement was not kept.

The tail wiring of the 60 um pair was compared with a hand calculation
from the typical sheet and cut resistances of the kit's Magic extraction
rules (Metal1 0.110, Metal2 and Metal3 0.088 ohm per square, 17 ohm per
contact, 9 ohm per via). Each source strip has 7 contacts and one Via1,
which gives 9 + 17/7 + 0.14 = 11.6 ohm a strip. In each row the Metal2
tail bus feeds its 7 source strips from one Via2 at the middle strip, with
0.45 ohm of bus between tail strips, and a row comes to 10.9 ohm. The
Metal3 strap feeds the four rows 3.73 um apart from the pin at its top.
The resistance from the tail pin to all source terminals joined is
4.04 ohm by hand and 3.99 ohm in the extracted netlist, solved as a
resistor network by tests/test_diffpair_wiring.py. The single Via2 of each
row carries most of it, and more Via2 cuts on the tail bus are the first
lever if the source drop must fall.

3 Neutralization capacitor
==========================

3.1 Construction
----------------

``neutcap`` draws two interdigitated finger capacitors in one cell, one
from ``dp`` to ``gn`` and one from ``dn`` to ``gp``, which cancel the Cgd
of the pair's two halves for differential signals. The two combs are
mirror images about the cell's axis, so they match by construction. Each
finger and each spine is drawn on both metals of the chosen pair and the
two layers of every spine are joined by a row of vias. The fingers carry
no vias of their own, because Magic's GDS reading joins vias that lie
0.22 um apart into one cut (a growth of 5 nm, then a closing of
0.105 um), which joined neighbouring fingers of the two nets in the first
layout and shorted ``dp`` to ``gn`` in LVS.

The gate fingers rise from a spine along the bottom and the drain fingers
hang from a spine along the top. Every finger tip faces the other spine at
the finger spacing. The inner finger of each comb is a drain finger, which
runs down past the end of the gate spine to the drain terminal on Metal2.
The gate spine runs 0.4 um past the outer finger to the gate terminal on
Metal3. The inner fingers of the two combs face each other across the axis,
so drain faces drain, and nowhere does a drain finger face its own gate.

The finger capacitance is no kit device, so the subcircuit holds no
element for it, and the cell says so in one comment. It exists in the
extracted netlist as coupling capacitance. Study decks model it with an
explicit capacitor of the screened and extracted value.

3.2 Ports
---------

The capacitor cell has the ports below, each labelled on its terminal.

========  ======  ========================================================
port      metal   connection
========  ======  ========================================================
``dp``    Metal2  inner drain finger of the right capacitor
``dn``    Metal2  inner drain finger of the left capacitor
``gp``    Metal3  gate spine of the left capacitor
``gn``    Metal3  gate spine of the right capacitor
========  ======  ========================================================

3.3 Parameters
--------------

The generator takes the four factors of the geometry screen (Geometry
screen of the neutralization capacitor) and the finger length. Each bad
value raises ``RuleError`` naming the rule or the reason, and nothing is
written. The width and spacing rules hold on both metals of the pair.

==========  ==========================================  ===============================================
parameter   meaning                                     refused when
==========  ==========================================  ===============================================
``w``       finger width, um                            under M1.a (0.16 um) or Mn.a (0.20 um)
``s``       finger spacing and tip gap, um              under M1.b (0.18 um) or Mn.b (0.21 um), or under
                                                        M1.e (0.22 um) or Mn.e (0.24 um) for fingers
                                                        wider than 0.30 or 0.39 um
``metals``  metal pair                                  not ``m1m2``, ``m2m3`` or ``m3m4``
``n``       fingers of each capacitor                   not an integer of 2 or more
``l``       run of two neighbouring fingers, um         under 1 um
==========  ==========================================  ===============================================

Every length must lie on the 5 nm grid. The generator states the
capacitance of each capacitor from the typical sidewall coefficients of
the kit's Magic extraction rules, C = k R / (s + offset) on each metal,
where R is the facing run of the two combs at the spacing. R holds n - 1
gaps of length l, n - 1 finger tips of width w, and the inner finger's run
past the gate fingers' roots and the end of the gate spine (s + 0.30 um).
The coefficients are listed below.

========  ==============  ==============
metal     k (aF/um)       offset (um)
========  ==============  ==============
Metal1    28.735          -0.057
Metal2    40.981          -0.033
Metal3    37.679          -0.045
Metal4    49.526          0.004
========  ==============  ==============

The rules also hold a high and a low capacitance variant, with the
Metal1 coefficient at 31.919 and 25.605 aF/um, which is +11 % and -11 %.
The drawn area of one capacitor is its comb with both spines and the
overhang, (n w + (n - 1) s + 0.4) by (l + 2 s + 0.6) um.

3.4 Test cells
--------------

signoff's LVS refuses a schematic without a device, so each test cell
holds its capacitor on the pair that it neutralizes, a ``diffpair`` in its
guard ring, and its schematic holds the pair's devices alone. The pair's
Metal3 straps rise over the ring. The gates turn outwards on Metal3 to the
gate terminals. The two drains cross on Metal4 to the far capacitor and
rise on Metal2, and ``dp`` crosses over the ``dn`` strap only, so the
crossing couples drain to drain. Every test cell is drawn on Metal2 and
Metal3 with 0.2 um fingers at 0.21 um, and sizes its capacitor at about
0.7 of the extracted drain-to-own-gate capacitance of its pair. The table
below gives the stated capacitance, the drawn area of one capacitor and
the area of the whole test cell as signoff reports it.

==================  =====================================  ===================  ==========  ==============  ============
cell                capacitor                              pair                 stated      one capacitor   cell
                                                                                (fF)        (um2)           (um2)
==================  =====================================  ===================  ==========  ==============  ============
neutcap_c11_w30     neutcap_m2m3_w0p2_s0p21_n6_l4p2        diffpair w30 nf12    10.352      13.83           174.2
neutcap_c22_w60     neutcap_m2m3_w0p2_s0p21_n9_l5p4        diffpair w60 nf24    20.838      24.91           274.7
neutcap_c30_w80     neutcap_m2m3_w0p2_s0p21_n10_l6p6       diffpair w80 nf32    28.380      32.69           325.3
neutcap_c60_w160    neutcap_m2m3_w0p2_s0p21_n14_l9p4       diffpair w160 nf64   57.629      61.79           610.9
==================  =====================================  ===================  ==========  ==============  ============

The 60 um and 80 um pairs are the stage-1 and stage-2 sizes of the
plan's first numbers, and the 30 um and 160 um pairs bound the widths that
the sizing may choose. A trial configuration outside the sign-off, run on
2026-12-22 on the generator of commit 560d848, also passed DRC and LVS for
the 60 um cell drawn on ``m1m2`` and on ``m3m4``, each with 0.2 um fingers
at 0.21 um and with 0.4 um fingers at 0.3 um, and for two fingers of 1 um
on the single-row 8 um pair.

3.5 Characterisation bench
--------------------------

benches/neutcap.sp is written by ``make benches`` (module
farpaircells.benches.neutcap_deck, through farpaircells.benches.decks) from the test cells, and
tests/test_neutcap_bench.py checks that the committed deck is the
generated one. It runs on the extracted netlists of all four cells at
once, at 1 GHz and at every corner. Every port sits on a DC source, so
every port is an AC ground, and one drain source carries 1 V of AC. The
current into a gate source over j omega is then the transcapacitance from
that drain to that gate, to which the pair's devices do not contribute
across the halves. The pair carries 20 uA per um from a tail source that
1 uF grounds at 1 GHz, with the drains 0.36 V under the supply and the
gates at 0.7 V, as in the pair's bench.

The extraction writes every finger of the pair as a device of its own with
``pre_layout=0``, which drops the model's own allowance for the wiring.
The bench therefore takes the device's own Cgd from one lone finger
written the same way, at the same bias, times the finger count, and
subtracts it from the drain-to-own-gate capacitance. At tt the 60 um
device gives 28.58 fF in this form, against 24.46 fF for the
schematic's single instance with ``ng=24`` (a run of the two devices side
by side on 2026-12-22, made for this comparison only). The
neutralization sweep must take Cgd in the extracted form.

The bench prints the figures below for each cell, the suffix naming the
cell (``c11``, ``c22``, ``c30``, ``c60``).

==============  =====================================================  =======
figure          definition                                             unit
==============  =====================================================  =======
``cw_p``        transcapacitance from ``dp`` to ``gn``                 fF
``cw_n``        transcapacitance from ``dn`` to ``gp``                 fF
``mm``          \|cw_p - cw_n\| over their mean                        %
``err``         larger of \|cw_p\| and \|cw_n\| off the stated value,  %
                relative to it
``cgd``         the device's own Cgd, from one lone finger             fF
``own_p``       ``dp`` to ``gp`` capacitance less ``cgd``              fF
``own_n``       ``dn`` to ``gn`` capacitance less ``cgd``              fF
``own``         the larger of ``own_p`` and ``own_n``                  fF
``cpa``         mean of cw_p and cw_n over one capacitor's drawn area  fF/um2
==============  =====================================================  =======

tests/test_neutcap_bench.py runs the deck with ngspice on test cells of
known capacitors (tests/cases/neutcap_caps.py), with the pair's fingers
written as the extraction writes them. Unequal capacitors in both orders
read back within 0.2 %, with the same mismatch, error and unwanted
coupling, and cells just past 1 % of mismatch and 5 % of error read just
over those limits. A deck with one cell missing makes ngspice exit with
an error, which voids the run.

3.6 Rows and their reasons
--------------------------

The capacitor's rows are listed below. They stand in the locked
signoff/primitives.limits.toml and hold at every corner.

================  ==============  ==========  ==========================================
row               figure          limit       condition
================  ==============  ==========  ==========================================
NC_MM_*           ``nc.mm_*``     <= 1 %      extracted cell, 1 GHz, every corner
NC_ERR_*          ``nc.err_*``    <= 5 %      extracted cell, 1 GHz, every corner
================  ==============  ==========  ==========================================

**Mismatch.** A difference between the two capacitors leaves one half of
the stage under-neutralized against the other, and it adds to the
imbalance of the pair's own wiring. That imbalance is held to 1 % of the
device's Cgd in section 2.6. The capacitor is aimed a little under Cgd, so
1 % of it is within 1 % of Cgd, and the limit is 1 %.

**Stated value.** The sizing study holds B5 and B6 with Cn at +-20 %
around the value that the generator states, and that tolerance is the
process spread of the metal alone. An error of the statement itself moves
every lot the same way, so it is allowed a quarter of the tolerance, 5 %.
The transcapacitance includes the pair's own cross coupling (0.98 fF for
the 60 um pair, section 2.8), which also neutralizes, so the row bounds
the statement against what the block will see. That share is fixed by the
pair, so a small capacitor on a wide pair can spend the 5 % on it alone.
The trial cell of section 3.4 with 0.4 um fingers at 0.3 um on Metal1 and
Metal2 states 12.77 fF, and its extracted netlist sums 13.61 fF from
``dp`` to ``gn``, 6.6 % over. Such a cell would fail the row, and none is
among the test cells.

The unwanted coupling ``own`` is printed beside the wanted one and binds
no row. It adds to the Cgd that the capacitor must cancel, so it sets the
neutralization ratio rather than a limit of the cell.

3.7 Results
-----------

The figures below come from ``signoff run signoff/primitives.toml`` of
2026-12-22 on the sources of commit 560d848 (build/signoff/primitives,
spec/nc). The transcapacitance moves by under 0.1 % over the eight
corners, since no corner moves the metal, and the table gives it at tt
beside the worst mismatch and error over the corners (both at fs) and the
range of the device's Cgd (least at ss_hot, greatest at ff_cold_rhigh).

==================  ========  ========  ========  ========  ===============  ========  ===========
cell                cw_p      cw_n      mm        err       cgd              own       cpa
                    (fF)      (fF)      (%)       (%)       (fF)             (fF)      (fF/um2)
==================  ========  ========  ========  ========  ===============  ========  ===========
neutcap_c11_w30     10.711    10.672    0.37      3.48      14.01 to 14.60   1.64      0.773
neutcap_c22_w60     21.489    21.448    0.19      3.14      28.03 to 29.19   3.10      0.862
neutcap_c30_w80     29.128    29.075    0.19      2.65      37.37 to 38.92   3.48      0.890
neutcap_c60_w160    58.893    58.784    0.19      2.23      74.73 to 77.85   5.01      0.952
==================  ========  ========  ========  ========  ===============  ========  ===========

The capacitances of the same run's extracted netlists, summed by net with
the balance bench's reader, are listed below with the pair alone for the
60 um cell. The bench's transcapacitance at tt lies within 0.6 % of the
summed dp-gn and dn-gp. Its unwanted coupling lies 0.01 to 0.06 fF above
the summed dp-gp and dn-gn for the three smaller cells, and 0.24 fF above
for the 160 um cell, which is 0.3 % of that pair's Cgd.

==================  ===========  ===========  ===========  ===========  ===========  ===========
cell                dp-gn (fF)   dn-gp (fF)   dp-gp (fF)   dn-gn (fF)   dp-dn (fF)   gp-gn (fF)
==================  ===========  ===========  ===========  ===========  ===========  ===========
neutcap_c11_w30     10.687       10.653       1.625        1.616        0.973        1.265
neutcap_c22_w60     21.426       21.392       3.064        3.053        1.502        3.353
neutcap_c30_w80     29.047       28.998       3.412        3.386        1.761        4.493
neutcap_c60_w160    58.576       58.508       4.749        4.704        2.732        8.982
diffpair_w60_nf24   0.984        0.988        2.834        2.838        0.871        3.343
==================  ===========  ===========  ===========  ===========  ===========  ===========

Against the 60 um pair alone, the capacitor and its routes add 0.23 fF
from each drain to its own gate and 20.44 fF across, which lies 1.9 %
under the stated 20.84 fF. The larger ``dp`` figure of every cell comes
from the routes: ``dp`` rises on Metal2 from the lower crossing level,
0.9 um longer than ``dn``, beside the ``gn`` route.

The stated value of the stage-1 capacitor is compared with a hand
calculation in tests/test_neutcap.py. Eight gaps of 5.4 um, eight tips of
0.2 um and the inner finger's 0.51 um give a run of 45.31 um, and
40.981 / 0.177 + 37.679 / 0.165 = 459.9 aF/um on the two metals gives
20.84 fF. The same case extracts the cell with ``signoff extract`` and
requires the summed ``dp`` to ``gn`` capacitance within 10 % of it
(21.43 fF in the run above), and the two capacitors within 1 % of each
other.

4 Cascode current mirror
========================

4.1 Construction
----------------

``cascmirror`` draws a low-voltage cascode current mirror with a ratio of
1:N, as an nmos mirror on ``vss`` or a pmos mirror on ``vdd``. Each unit
is four fingers in one diffusion of a kit PCell row, in the order rail,
g, x, c, d, c, x, g, rail. The two outer fingers form the unit's mirror
device and the two inner ones its cascode, round the unit's own drain.
Every strip that two units share is on the rail, so reference and output
units can stand side by side in any order. The reference takes u units
and the output N u units, so the ratio is set by repeated units and never
by a multiplier. Mirror and cascode devices share one width and length.

Every row holds the same mirror-symmetric order of reference units (A)
and output units (B), so the two devices share one centroid in x, and in
y as well when there are several rows. One of the two counts in a row
must be even for such an order to exist. A dummy finger closes each end
of every row, with its gate and both diffusions on the rail. Mirror gates
and dummies are contacted below the row and cascode gates above it, each
on a Metal1 gate bus. Five Metal2 buses run along every row over the
diffusion, from the bottom ``x1``, ``iref``, the rail, ``iout`` and
``x2``, with a Via1 on every strip of their own net. Metal3 straps 0.7 um
apart carry ``iref``, the rail, ``iout`` and ``vcas`` over the middle of
the rows, and with two or more rows ``x1`` and ``x2`` as well. The
``iref`` strap drops a via stack onto the mirror gate bus, which makes the
reference side a diode, and the ``vcas`` strap drops one onto the cascode
gate bus.

Metal1 plates join the end strips of each row to the guard ring, and the
rail strap runs on over both long sides of the ring with a via stack onto
each. The common-centroid order puts the reference units in the middle
of the row, where the rail bus is furthest from the plates, and the strap
gives them a short path to the ring as well (section 4.7). An nmos
mirror sits in the p+ ring of section 1 on ``vss``. A pmos mirror sits in
an n+ ring on ``vdd``, with one NWell over the ring and all it holds,
0.24 um outside the ring (NW.e). The ring's ``tap`` parameter chooses
between the two. The kit's pmos PCell draws some of its gate and Metal1
boxes twice, so the generator reads distinct boxes from it.

4.2 Ports
---------

The subcircuit has the ports below, in this order.

================  ===========================================================
port              function
================  ===========================================================
``iref``          reference input, drain of the reference cascode and gate
                  of every mirror device (current into it for nmos, out of
                  it for pmos)
``iout``          output, drain of the output cascode
``vcas``          gate of every cascode device, biased from outside
``vss``/``vdd``   the rail: sources, bulk, dummies and guard ring
================  ===========================================================

The subcircuit writes the reference mirror device ``XM1`` (``x1``,
``iref``, rail), its cascode ``XC1`` (``iref``, ``vcas``, ``x1``), the
output pair ``XM2`` and ``XC2`` on ``x2``, and the dummies ``XD``, each
as one instance with ``ng`` fingers.

4.3 Parameters
--------------

The generator takes the parameters below. Each bad value raises
``RuleError`` naming the rule or the reason, and nothing is written.

============  ========================================  ==============================================
parameter     meaning                                   refused when
============  ========================================  ==============================================
``finger``    finger width, um                          off the 10 nm grid, or under 2.04 um for the
                                                        five Metal2 buses (Mn.a, Mn.b)
``l``         channel length, um                        under Gat.a1 (0.13 um), off the 5 nm grid
``ratio``     output units for each reference unit      not a positive integer
``units``     reference units                           not a positive integer, or not shared equally
                                                        by the rows
``rows``      rows                                      not a positive integer
``model``     ``sg13_lv_nmos`` or ``sg13_lv_pmos``      any other model
row order     u / rows reference and N u / rows output  both counts odd (no common centroid)
============  ========================================  ==============================================

4.4 Test cells
--------------

The test cells below were signed off, three of each flavour. All have
2.5 um fingers, so one unit is 5 um wide. The areas are signoff's.

============================  ======  =====  =====  ========  ==============  ===========
cell                          model   1:N    rows   l (um)    row order       area (um2)
============================  ======  =====  =====  ========  ==============  ===========
cascmirror_n2to2_w2p5_l1      nmos    1:1    1      1.0       BAAB            152.2
cascmirror_n1to4_w2p5_l0p5    nmos    1:4    1      0.5       BBABB           121.5
cascmirror_n2to16_w2p5_l0p5   nmos    1:8    2      0.5       BBBBABBBB       333.8
cascmirror_p2to2_w2p5_l1      pmos    1:1    1      1.0       BAAB            167.6
cascmirror_p1to4_w2p5_l0p5    pmos    1:4    1      0.5       BBABB           135.0
cascmirror_p2to8_w2p5_l0p5    pmos    1:4    2      0.5       BBABB           219.5
============================  ======  =====  =====  ========  ==============  ===========

The nmos cells are also judged by ``make check-guardring``. The check
guards the substrate's nmos devices alone, so it passes over every gate
inside NWell and takes no p+ Activ inside NWell as tap. A pmos cell holds
no gate outside NWell and fails it as having nothing to guard, so the
pmos cells are left out of it.

4.5 Characterisation bench
--------------------------

benches/cascmirror.sp is written by ``make benches`` (module
farpaircells.benches.cascmirror_deck, through farpaircells.benches.decks) from the test cells, and
tests/test_cascmirror_bench.py checks that the committed deck is the
generated one. It runs on the extracted netlists of all six cells at once,
at every corner. Each nmos unit takes 25 uA (5 uA/um) and each pmos unit
10 uA (2 uA/um) from an ideal source at ``iref``. The cascode gate sits
on a diode of the same model and length with 1/6 of the reference width,
fed with the reference current, as the bias reference will drive it. Each
output hangs on one source for its flavour through a zero-volt ammeter,
and the output voltage is counted from the mirror's own rail.

The nominal output voltage is 0.6 V from the rail. The mirrors of the
block feed diodes at the pairs' density, the gate-bias replicas and the
reference's own devices, and a ``sg13_lv_nmos`` diode at 20 uA/um and
0.13 um sits at 0.58 to 0.69 V over the eight corners (0.61 V at tt, in a
run of one diode at each corner on 2026-12-22 made for this choice). The
bench prints the figures below for each cell, the suffix naming the cell
(``n2to2``, ``n1to4``, ``n2to16``, ``p2to2``, ``p1to4``, ``p2to8``).

==========  ==============================================================  ======
figure      definition                                                      unit
==========  ==============================================================  ======
``ratio``   output current over N times the reference current, at 0.6 V     1
``err``     \|ratio - 1\|                                                   %
``rout``    output resistance at 0.6 V, from an AC run at 1 kHz             kohm
``vmin``    least output voltage from which up to 0.6 V the output          V
            current stays within 1 % of its value at 0.6 V
==========  ==============================================================  ======

``vmin`` comes from a DC sweep of the output from 0 to 0.6 V in 5 mV
steps, scanned down from 0.6 V to the first point outside the window and
interpolated linearly between that point and the one above it. A curve
that never leaves the window prints 0 V. A dead output is a design fault
and not broken input, so it prints failing figures (an error of 100 %
and the nominal voltage as ``vmin``) instead of voiding the run.

tests/test_cascmirror_bench.py runs the deck with ngspice on stand-in
cells with known output curves (tests/cases/mirror_fakes.py), for each
flavour and with the high and the low ratio in both orders. A knee at
0.455 V reads as 0.45045 V, just past the limit of 0.45 V, a slope of
2 % per volt reads as 0.1 V with its known output resistance, a dip out
of the window between 0.225 and 0.275 V reads as 0.275 V, the upper exit,
and ratios of 1.0201 and 0.97 read back within 1e-5. A stand-in with no
output current prints the failing figures above, and a deck with one
cell missing makes ngspice exit with an error. Two cases compare the bench
with hand values on the schematic netlists at tt. One more finger on the
1:4 cell's output devices scales its ratio by 9/8, and one more on its
reference devices by 2/3, both within 0.5 % as the square law gives for
equal drain voltages. The output resistance of the same cell lies within
5 % of r_oc + r_om + (g_mc + g_mbc) r_oc r_om from its devices' own
operating point (269.8 kohm by both in the run of the test).

4.6 Rows and their reasons
--------------------------

The mirror's rows are listed below. They stand in the locked
signoff/primitives.limits.toml and hold at every corner.

================  ================  ==========  ==========================================
row               figure            limit       condition
================  ================  ==========  ==========================================
CM_ERR_*          ``cm.err_*``      <= 2 %      extracted cell, 0.6 V from the rail
CM_VMIN_*         ``cm.vmin_*``     <= 0.45 V   extracted cell, 1 % window at 0.6 V
================  ================  ==========  ==========================================

**Copy error.** Every stage current of the block and the reference's own
current pass through these mirrors. An error of 2 % is 0.16 mA of the
8 mA of B1 if every current of the block carried it, and it moves the gm
of a stage by 2 % at most, which is 0.17 dB of S21. Both are small beside
the reference current's own spread over the corners, 0.7 to 1.4 times its
tt value (plan, section 3), which the sizing must absorb anyway.

**Headroom.** The output of each mirror drives a diode at the pairs'
density, which sits 0.58 V or more from the rail at every corner (section
4.5). A window edge at 0.45 V lies 0.13 V under that, more than the
50 mV over the saturation voltage that the plan asks every device to
keep. The same figure shows that the cell is no tail for a pair whose
gates sit at 0.7 V, since the pair's sources then lie 0.01 to 0.12 V from
ground. This agrees with the plan's choice of grounded sources or an rppd
tail (design review R11).

The output resistance binds no row. Each output drives a diode at a fixed
voltage, so the resistance only turns the diode's spread over the corners
into current, 0.1 V into 0.4 % for the lowest figure here.

4.7 Results
-----------

The figures below come from ``signoff run signoff/primitives.toml`` of
2026-12-22 on the sources of commit a1d9359 (build/signoff/primitives,
spec/cm). They give the value at tt and the worst over the eight corners,
with the corner named.

============================  ==========================  ==========================  ====================
cell                          err (%), tt / worst         vmin (V), tt / worst        rout (kohm)
============================  ==========================  ==========================  ====================
cascmirror_n2to2_w2p5_l1      0.62 / 0.72 ff_cold         0.345 / 0.399 ss_hot        1013 to 1038
cascmirror_n1to4_w2p5_l0p5    0.98 / 1.12 fs              0.373 / 0.388 ss_hot        264 to 292
cascmirror_n2to16_w2p5_l0p5   1.06 / 1.19 fs              0.381 / 0.394 ss_hot        62.9 to 67.9
cascmirror_p2to2_w2p5_l1      0.09 / 0.13 ff_cold         0.362 / 0.396 ss_hot        7290 to 10443
cascmirror_p1to4_w2p5_l0p5    0.15 / 0.23 ff_cold         0.304 / 0.330 ss_hot        2139 to 2674
cascmirror_p2to8_w2p5_l0p5    0.15 / 0.21 ff_cold         0.305 / 0.331 ss_hot        1184 to 1443
============================  ==========================  ==========================  ====================

Every ratio lies above 1. Most of the nmos error is the cascodes' own:
at 0.6 V the output cascode has about 0.2 V more across it than the
reference cascode, whose drain sits at the diode voltage. The same deck
run on the schematic netlists at tt with ngspice on 2026-12-22, outside
the sign-off, gives 0.41, 0.82 and 0.85 % for the three nmos cells, so
the extracted wiring adds 0.16 to 0.21 %. The pmos cells
give 0.02, 0.10 and 0.09 % on the schematic, and the wiring adds about
0.06 %. Before the rail strap was drawn, the run of commit 40cb104 gave
0.66, 1.02 and 1.14 % for the nmos cells at tt. A trial outside the
sign-off (``signoff sim`` at tt on the sources of commit e284091, whose
mirror layouts equal those of 40cb104), with the reference units moved
from the middle to the left end of each row, gave 0.55, 0.80 and 0.63 %,
so most
of the wiring's share was the rail's drop along the row towards the
reference in the middle. The rail strap took 0.04 to 0.08 % of it away.

5 Resistor array
================

5.1 Construction
----------------

``rppdarray`` draws one or two matched resistors (``a`` and ``b``) from
unit resistors of the kit's ``rppd`` PCell, all of one width and length,
standing side by side in one row. The pitch is the unit width plus
0.82 um (Sal.b plus twice Sal.c), so the salicide blocks of neighbouring
units keep their space. Two resistors alternate as ABBA ABBA, a
palindrome, so both have their centroid in the middle of the row, and
each therefore needs an even unit count. A dummy unit stands at each end,
and both of its heads are strapped on Metal1 to the guard ring.

Each resistor is ``parallel`` strings of ``series`` units, taken in row
order. A string runs up one unit and down the next. Two neighbouring
heads of one link are bridged on Metal1. Every other head rises on
Metal1 to a 1 um Metal2 track, which joins the heads of one link or of
one port, and the port pins lie on these tracks. The top side takes its
track rows in the reverse order of the bottom side, so that ``a`` and
``b`` get the same riser length. The array sits in the p+ ring of
section 1, which is ``vss`` and the bulk (``bn``) of every unit.

5.2 Ports
---------

The subcircuit has the ports below, in this order.

==========  =====================================================
port        function
==========  =====================================================
``a1``      first end of resistor ``a``
``a2``      second end of resistor ``a``
``b1``      first end of resistor ``b``, with two resistors
``b2``      second end of resistor ``b``, with two resistors
``vss``     guard ring, substrate, bulk of every unit, dummies
==========  =====================================================

Every unit is its own ``rppd`` instance, never a multiplier.

5.3 Parameters
--------------

The generator takes the parameters below. Each bad value raises
``RuleError`` naming the rule or the reason, and nothing is written. The
resistor layers' rules stand in kit.py with the others, and
tests/test_kit.py holds them to the kit's KLayout deck.

===============  ===================================  ========================================
parameter        meaning                              refused when
===============  ===================================  ========================================
``w``            unit width, um                       under Rppd.a (0.5 um), off the 5 nm grid
``l``            unit length, um                      under Rppd.e (0.5 um), off the 5 nm grid
``series``       units in series in each string       not a positive integer
``parallel``     strings in parallel                  not a positive integer
``resistors``    matched resistors, 1 or 2            anything else
units            ``series`` x ``parallel``            odd with two resistors
``current``      DC of each resistor at its highest,  negative, over 1.2 mA/um of ``w`` in one
                 mA                                   string, or over its head's contacts
===============  ===================================  ========================================

With a current, the Metal2 tracks are widened past their 1 um where the
current asks it, and each riser's Metal1 and Via1 cuts are checked
against it. Each head's contact bar is rated as the square contacts
that would fit along it at Cnt.b, 0.3 mA each (SG13G2 Process
Specification, sections 2.8 and 2.15).

The generator states each resistor's value at the typical sheet
resistance from the kit's model, R = series / parallel x (rsh l / (w +
0.006 um) + 2 x 35 ohm um / w) with rsh = 260 ohm/sq, which is also the
PCell's label (1362.25 ohm for 1 um by 5 um). The kit's model card adds
its own 0.006 um to the width a second time, so ngspice gives rsh l /
(w + 0.012 um), 0.28 % under the stated body at 2 um and 0.56 % under at
1 um. tests/test_rppdarray_bench.py holds the schematic of every test
cell within 0.5 % of the stated value, which is one reason why every test
cell uses 2 um units.

5.4 Test cells
--------------

The test cells below were signed off, each with two resistors. The loads
are sized for the stage currents of the plan's first numbers, 1.2 mA and
1.8 mA a side, at 0.30 and 0.23 mA per um of unit width. The areas are
signoff's.

================  ===========  ==========  ==========  ============  ============  ===========
cell              unit         series x    row         stated        use           area (um2)
                  (um)         parallel                (ohm)
================  ===========  ==========  ==========  ============  ============  ===========
rppdarray_r300    2 x 4.36     1 x 2       DABBAD      300.05        stage-1 load  223.2
rppdarray_r150    2 x 4.36     1 x 4       DABBAABBAD  150.03        stage-2 load  359.5
rppdarray_r5k     2 x 9.375    4 x 1       DABBAABBAD  5000.42       input bias    434.9
================  ===========  ==========  ==========  ============  ============  ===========

5.5 Characterisation bench
--------------------------

benches/rppdarray.sp is written by ``make benches`` (module
farpaircells.benches.rppdarray_deck, through farpaircells.benches.decks) from the test cells, and
tests/test_rppdarray_bench.py checks that the committed deck is the
generated one. Each resistor of a test cell has 0.1 V across it, and a
0 V source at its second end reads the current. Beside each cell the same
strings of the kit's ``rppd`` are written as plain instances, which
signoff leaves alone, so they give the value that the cell's subcircuit
states at the corner being run. The deck uses no supply. The bench prints
the figures below for each cell, the suffix naming the cell (``r300``,
``r150``, ``r5k``).

==========  ==============================================================  ======
figure      definition                                                      unit
==========  ==============================================================  ======
``r_a``     resistance of ``a``                                             ohm
``r_b``     resistance of ``b``                                             ohm
``r_ref``   the subcircuit's strings at the same corner                     ohm
``err``     larger of \|r_a / r_ref - 1\| and \|r_b / r_ref - 1\|           %
``mm``      (r_a - r_b) over their mean, signed                             %
``dev``     mean of r_a and r_b over the typical stated value, less 1       %
==========  ==============================================================  ======

tests/test_rppdarray_bench.py runs the deck at tt on the committed
subcircuits and holds every resistance within 0.5 % of the hand value of
section 5.3, which checks the sheet and head resistance that the deck
reads. Known resistors with ``a`` larger and with ``b`` larger read back
with the right sign of ``mm`` and the right worst ``err``, cells just
past 1.5 % and 2 % of error and 0.3 % of mismatch read just over those
limits, and a missing or a garbled cell makes the run fail. An open
string reads as about 1e14 ohm and fails its rows, where a division by
its zero current would void the run. The sigma of the mismatch rows is
signoff's own statistic over the samples.

5.6 Rows and their reasons
--------------------------

The array's rows are listed below. They stand in the locked
signoff/primitives.limits.toml.
The corner rows say in their reason that the deck has no supply.

==================  ==============  ================  ==========================================
row                 figure          limit             condition
==================  ==============  ================  ==========================================
RP_ERR_R300/R150    ``rp.err_*``    <= 1.5 %          extracted cell, every corner
RP_MM_R300/R150     ``rp.mm_*``     -0.3 to 0.3 %     extracted cell, no mismatch, every corner
RP_MM_SIGMA_*       ``rp.mm_*``     <= 0.8 %          sigma of 40 mismatch samples, tt
RP_ERR_R5K          ``rp.err_r5k``  <= 2 %            extracted cell, every corner
==================  ==============  ================  ==========================================

**Stated value of the loads.** Stage gain goes with gm RL, so an error of
the load is the same share of the stage's gain. 1.5 % is 0.13 dB for each
stage. The pair's gm floor of section 2.6 was set so that each stage may
lose 7.2 % of gain to the process, and the layout's own load error is
held to about a fifth of that.

**Random mismatch of the loads.** A load mismatch moves the stage-1
drains apart by 0.36 V times the mismatch. The pair's offset limit of
8 mV um gives 2.9 mV of sigma at 60 um, and gm RL of 1.85, the factor of
section 2.6, turns it into 15.9 mV at 3 sigma. A load sigma of 0.8 % adds
8.6 mV at 3 sigma, and the two add to 18.1 mV in root sum square, under
the 20 mV of section 2.6. As a gain imbalance, 0.8 % is 2.4 % at 3 sigma,
and with the pair's 8.8 % it gives 9.1 %, under the 10 % that the
neutralization allows.

**Systematic mismatch of the loads.** The layout's own mismatch is held
to 0.3 %, under a third of the 1 % of gm imbalance that the pair's
systematic offset may cause (section 2.6).

**Bias resistors.** A 5 kohm resistor on a 50 ohm half-port costs about
0.04 dB of noise figure, so its exact value matters little. The row keeps
the wiring right, since one unit left out or shorted moves the string by
25 to 33 %. The resistor carries no DC current, and it has no mismatch
row.

5.7 Results
-----------

The figures below come from the run of section 4.7 (build/signoff/
primitives, spec/rp).

================  =====================  ========================  =================  ==================
cell              err (%), tt / worst    mm (%), tt / largest      mm sigma (%),      dev (%) over
                                                                   40 samples         the corners
================  =====================  ========================  =================  ==================
rppdarray_r300    0.54 / 0.63            +0.083 / +0.092 ff_cold   0.568              -9.7 to +10.5
rppdarray_r150    0.70 / 0.82            -0.083 / -0.092 ff_cold   0.421              -9.5 to +10.6
rppdarray_r5k     0.20 / 0.25            +0.032 / +0.036           not run            -10.5 to +10.6
================  =====================  ========================  =================  ==================

The worst error is at ss_hot_rlow for every cell. The extracted arrays
read above their subcircuits: at tt the 300 ohm cell's ``a`` is 1.61 ohm
over its strings, so each head gains about 3.9 ohm of contact, via and
track against the 2.25 ohm (4.5 ohm um / w) that ``postsim=1`` takes off
each head of the extracted units. The ports of ``a`` and ``b`` sit on
Metal2 tracks of different length, and the systematic mismatch changes
sign between the 300 and the 150 ohm cell. The 40
samples imply a mismatch of about 0.58 % for one 2 by 4.36 um unit and
0.39 % for one 2 by 9.375 um unit, both about 1.7 % um when scaled by the
square root of the area. The kit's mismatch library draws each deviation
with a mean of one sigma rather than zero (``gauss(1, 1, 1)`` in
resistors_mod_mismatch.lib), and the mean of ``dev`` over the 40 samples
lies 0.27 to 0.44 % above its value at tt. The shift is common to ``a``
and ``b`` and leaves ``mm`` alone. The current in the Metal2 tracks (up
to 0.9 mA in each direction from the pin of the 150 ohm cell) is not
checked against the metal's current limit.

6 Planted faults
================

Each fault below is a patch under tests/faults/ that signoff's fault run
applies to a copy of the project, listed under ``[[fault]]`` in
signoff/primitives.toml. The copy's test cells are rebuilt with ``make
gds``.

==================  ===================================================  =========================================
fault               patch                                                must fail
==================  ===================================================  =========================================
guardring_open      one 5 nm gap across each layer of the ring (Activ    ``make check-guardring``, which must print
                    on the right side, pSD on the left side, Metal1 on   ``guardring: FAIL``
                    the top side)
pair_bus_order      the Metal2 buses back in the earlier order           ``spec:DP_BAL_OWN_W60``
                    ``tail``, ``dp``, ``dn``
neutcap_mirror      the outer finger of the ``dp`` to ``gn`` capacitor   ``spec:NC_MM_C22``
                    left out, in every test cell
==================  ===================================================  =========================================

In the run named at the head of this datasheet, ``guardring_open`` failed
all seven cells, and ``pair_bus_order`` gave an own balance of 9.40 %
against 3 % on the 60 um pair. The same patch, applied to a copy of the
same sources and extracted with ``signoff extract``, gave an own balance of
5.9, 11.7, 9.4 and 9.8 % on the 8, 16, 60 and 80 um pairs, and 15.4 fF
from ``dp`` to the tail against 9.0 fF from ``dn`` on the 60 um pair.

In the run of section 3.7, ``make check-guardring`` also judged the four
capacitor cells, and ``neutcap_mirror`` gave a mismatch of 12.20 to
12.22 % against 1 % on the 60 um cell over the eight corners.
