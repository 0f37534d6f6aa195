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
fails on some cells with no MOS device, but every test cell here holds at
least one nmos, and all eleven were extracted with "rc" in the run of
section 3.7 (the ring cells with 4 resistors each). Figures quoted here come from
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
cell of a GDS. Each gate (GatPoly over Activ) must lie inside a closed
loop of p+ tap, which is Activ inside pSD and outside nSD, and each gate
is judged against the innermost loop round it, so a block with one ring
round each pair is judged ring by ring. Every loop that holds gates must
have its own closed Metal1 loop within its outline, and every ring contact
must lie under that Metal1 loop. Every point of the tap loop must lie
within 1 um of a contact. A corner touch never closes a loop, a strap
across the hole is allowed, and a gap of 1 nm in any one layer fails the
cell.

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
a ring on vdd, and a block of two 8 um pairs built by
tests/cases/guardring_cells.py, whole, with one ring opened in each layer
in turn and with one strap to the top cell's vss pin cut.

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

The pair's rows are listed below. They hold at every size. DP_GM and DP_OS
stand in the locked specification file, and the other rows in
signoff/primitives.toml.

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

The generator takes the four factors of the geometry screen and the
finger length. Each bad value raises ``RuleError`` naming the rule or the
reason, and nothing is written. The width and spacing rules hold on both
metals of the pair.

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
farpaircells.benches.neutcap_deck) from the test cells, and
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

The capacitor's rows are listed below. They stand in
signoff/primitives.toml and hold at every corner.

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

4 Planted faults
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
