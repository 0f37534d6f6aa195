==========================
farpaircells design review
==========================

The plan of the project went through four design reviews. The first
worked concrete cases on the kit models, and its findings R1 to R10 are
carried in the plan. The second read the plan and the specification
without simulation, and its cases C1 to C4 are entered here where they
held for the plan. The third followed the guard ring and the pair, and its
findings P1, P2 and R11 to R17 are in section 3. Section 4 holds what the
repairs of the pair and the ring found on the built cells, section 5
what the capacitor's build found, with the first review's note on the
capacitor screen, and section 6 what the mirror's and the resistor
array's build found. The fourth review followed those landings, and its
findings P3, P4, R18 to R22 and K1 are in section 7. Section 8 holds
what the build of the core block's schematics found, and section 9 what
its S-parameter bench found. The review of the schematic landings, with
its findings R23, R24 and L1 to L5, is in section 10, and section 11
holds what the neutralization and bias sweeps and the port benches found.
Section 12 holds what the sizing and source-impedance studies found,
and section 13 the findings D1 to D5 of the review of the chosen form.
Each row names the
test or run that covers it, or says that the part is not built yet. Every
part that is not built yet has a row in signoff/pending.

1 First review
==============

The findings of the first review are listed below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - CI was budgeted at 120 minutes against a limit of 60.
     - high
     - 60 minutes on 2 cores with installs, split by step.
     - The step times of ``.ci/run`` in section 4 of the README. The LNA
       run holds its benches on the schematic only (19 s on 8 cores), so
       its share with layout, extraction and faults is not yet tested.
   * - R2
     - The constant-gm reference raises the current by up to 1.42 at slow
       and hot corners, so B1 fails, and at ff_cold_rhigh S21 falls under
       14 dB. The sizing held its constraints at three corners only.
     - high
     - B1 counts ``lna`` and ``cgm_bias`` together, a tt budget of about
       5.5 mA, and sizing constraints at all seven corners.
     - B1 of ``signoff run signoff/lna.toml`` runs the dc bench on both
       cells at all eight corners, on the schematic until the layout
       exists. The sizing study holds B1 to B6 and the headroom at all
       eight corners with the reference counted, and its chosen ``cdeg``
       point reads 7.59 mA at ss_hot_rlow at 1.2 V (Sizing study of the core block,
       section 5, and lna and cgm_bias datasheet, section 7.10).
   * - R3
     - A direct coupling from stage 1 to stage 2 leaves no headroom for a
       tail at ss_hot_rlow.
     - high
     - Stages coupled through ``cap_cmim`` with their own gate bias; a tail
       only where it keeps 50 mV over vdsat at ss_hot_rlow and ss_hot.
     - Both forms couple the stages through ``cap_cmim`` and use no tail.
       The project row HEAD holds every device that carries 1 uA or more
       to 50 mV over vdsat at every corner (56.0 mV at ss_cold in the
       ``plain`` form on the schematic).
   * - R4
     - ngspice refers NF to the circuit temperature, so a failing NF at
       ss_hot reads as a pass.
     - high
     - The post script refers NF and NFmin to 290 K from the corner
       temperature.
     - ``test_a_series_resistor_at_85_c_reads_3_49_db`` runs the
       resistor between the sp bench's ports at 85 C in ngspice (3.01 dB)
       and refers it to 3.49 dB. tests/test_rf.py converts 3.01 dB at
       -40, 27 and 85 C to 2.56, 3.09 and 3.49 dB.
   * - R5
     - A guard-ring check that merged all layers saw a closed ring with a
       gap in Activ or pSD under whole Metal1.
     - high
     - Separate closed loops for the p+ tap and Metal1, and contacts along
       the whole ring.
     - tests/test_guardring_check.py, with 1 nm and 5 nm gaps in Activ
       alone, pSD alone and Metal1 alone. The fault ``guardring_open`` in
       signoff/primitives.toml, caught on every pair and ring test cell.
       On the core block the faults ``lna_guardring_open_activ``,
       ``lna_guardring_open_psd`` and ``lna_guardring_open_metal1`` of
       signoff/lna.toml open each layer of every pair's ring and are
       caught (lna and cgm_bias datasheet, section 10.4).
   * - R6
     - One disconnected neutralization capacitor cannot fail B6, since
       S12 stays far under -25 dB with one or both capacitors gone.
     - high
     - The fault entry stays, and its miss becomes a pending row with the
       measured S12. The design is not weakened.
     - Not built yet (``[[fault]]`` in signoff/lna.toml and its row).
   * - R7
     - 2 GHz is no grid point of the sweep, and a band that runs off the
       sweep start made the post script crash instead of fail.
     - high
     - Figures at named frequencies from runs at exactly those
       frequencies; a failing value printed; a non-zero exit only for
       broken input.
     - benches/lna_sp.sp runs 0.3, 1, 2 and 20 GHz on their own and sweeps
       each band edge densely. tests/test_lna_sp_bench.py has a band off
       the sweep start, 1 GHz outside the band (``bw3db_ghz = 0``), a
       truncated file and the other broken inputs, each failing with
       exit 1.
   * - R8
     - The sizing study was budgeted for 8 cores and needed a database
       server.
     - medium
     - Trial count from the measured cost of one trial on 2 cores, 30
       minutes at most; an Optuna journal file instead of a server.
     - Sizing study of the core block, section 2.3: trial counts of 180, 140 and
       170 from the measured cost on two cores, with the wall time of each
       run (24.9 to 33.2 minutes, two runs over the 30 minutes), and
       section 2.4: two workers on one journal file, with
       ``test_two_workers_on_one_journal_share_the_trials``.
   * - R9
     - With both capacitors doubled, mu goes negative while S12 still
       passes, so the fault must name B5 alone.
     - medium
     - The fault fails ``spec:B5``.
     - Not built yet (``[[fault]]`` in signoff/lna.toml).
   * - R10
     - B5 needs mu strictly above 1, and no test had mu exactly 1.
     - low
     - A pytest case at exactly 1, which fails.
     - tests/test_rf.py and tests/test_lna_sp_bench.py, with one point at
       0.999, 1.001 and exactly 1 among points above 1.

2 Second review
===============

The cases below held for the plan as written: each was found by reading
the plan, and none has been simulated yet, because none of the parts it
concerns is built. The rule given for each is binding on that part when it
is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 32 28

   * - id
     - case
     - rule for the part
     - covered by
   * - C1
     - The cross-coupled capacitors cancel Cgd for differential signals
       and double the feedback for common-mode ones. A stage without a
       tail has full common-mode gain, and the sp bench with ports only
       between the two pins of each pair sees the differential mode alone,
       so B5 can pass while the block oscillates in common mode.
     - A common-mode stability bench on the extracted LNA at every corner,
       with inductive and capacitive common-mode source and load
       terminations, and a transient with a small common-mode kick at the
       worst of them.
     - The ports bench gives the least common-mode mu with the
       differential mode terminated (row CM_MU), and the kick bench a
       10 mV kick through centre taps of 0.5 to 20 nH (row CM_KICK). Both
       hold on the schematic and on the study netlist with Cn at +20 % at
       every corner (lna datasheet, section 8.2, and Neutralization of the
       core block, section 6). On the extracted LNA not built yet (pending
       row ``review:common_mode``).
   * - C2
     - The finger capacitor has no process corner, so every corner and
       mismatch sample sees the same Cn, and B5 is judged at one value
       only although metal spread and extraction error move it.
     - A stated Cn tolerance covering metal thickness, spacing and the
       extraction error, and B5 and B6 at both ends of it at every corner,
       in the sizing constraints and again on the extracted LNA.
     - The tolerance is +-20 %. B3, B5 and B6 hold at 0.8 and 1.2 times
       the chosen Cn at every corner on the study netlist (Neutralization of
       the core block, section 4). On the extracted LNA not built yet (pending row
       ``review:neutcap_spread``).
   * - C3
     - ss at -40 C and 1.14 V has the highest thresholds and the lowest
       supply, but no corner covers it, the headroom report covers only the
       hot ss corners, and the crossing run uses the DC bench alone, whose
       B1 passes more easily when the bias collapses.
     - The crossings run the DC and S-parameter benches against B1 to B6,
       ss at -40 C and 1.14 V is named among them, and it is added to the
       headroom report.
     - ss_cold is a corner of both limits files, and HEAD holds at it
       (56.0 mV, the least of the eight corners in the ``plain`` form).
       The crossings are not built yet (pending row ``study:crossings``).
   * - C4
     - The four signal pins carry DC bias, but nothing in the plan says who
       blocks it. The bench's floating 100 ohm ports draw no DC current,
       while a grounded balun centre tap or 50 ohm per side to ground would
       switch stage 1 off or pull stage 2 out of saturation.
     - All four signal pins need external DC blocks, and their bias
       voltages are given in the symbol and the datasheet. One bench runs
       with 50 ohm per side to ground through such blocks.
     - The lna datasheet, section 2, gives each pin's bias at tt and over
       the corners and states the blocks. The dc bench runs through them.
       The ports bench runs through them (rows DCB_S21, DCB_NF and
       DCB_MU), and the lna datasheet, section 8.3, shows stage 1
       switched off without them. The symbol is not built yet (pending
       row ``view:symbol``).

3 Review of the changed plan
============================

The findings below came from a second reading of the specification, from
edited copies of the ring and pair test cells run through the guard-ring
check, and from a re-run of the plan's first numbers on the kit models.
C1 to C4 of this review are the cases of section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The guard-ring check passed a p+ ring labelled vdd (the 8 x 5 ring
       with its label renamed), although a p+ tap on vdd shorts the supply
       to the substrate.
     - medium
     - The ring must reach a ground pin of the top cell.
     - ``test_ring_on_vdd_fails`` and ``test_ground_names_pass`` in
       tests/test_guardring_check.py.
   * - P2
     - A top cell holding two diffpair_w8_nf4 instances, each in its own
       closed ring, failed the check, because no loop held all 20 gates.
     - high
     - Each pair is judged against its own ring.
     - The two-pair cases of tests/test_guardring_check.py, built by
       tests/cases/guardring_cells.py, whole and with one ring opened in
       Activ, pSD or Metal1, on the left and on the right pair.
   * - R11
     - A standard cascode tail needs about 0.7 V and does not fit under a
       pair at 1.14 V, and a capacitively degenerated pair has a negative
       common-mode input resistance that a small common-mode inductance
       can turn into an oscillation.
     - high
     - No mandatory tail, the low-voltage cascode where a tail is used,
       and the topology chosen by common-mode mu and headroom at ss_cold.
     - The low-voltage cascode is built as ``cascmirror``, and its rows
       CM_VMIN_* in the locked signoff/primitives.limits.toml bound the least output
       voltage within 1 % at every corner (0.28 to 0.40 V measured, see
       M4 in section 6). Both stages of the block have grounded sources
       and HEAD holds at every corner. The ports and kick benches judge
       the common mode (rows CM_MU and CM_KICK, section 11).
   * - R12
     - On the first numbers the -3 dB edge falls near 1.6 to 1.7 GHz and
       B2 is short at ff_cold_rhigh, so a least-current study may find no
       feasible trial.
     - high
     - A hand budget of gm/C and current at ss_hot_rlow, ff_cold_rhigh and
       ss_hot before the study, and the reference copying the pairs' length
       and density.
     - The lna datasheet, section 3, from ``python -m
       farpaircells.study.budget`` with tests/test_budget.py. The budget
       does not close: 14 dB and a 2 GHz pole at ss_hot ask 8.21 mA at tt,
       9.51 mA at ss_hot_rlow against B1's 8 mA. ``cgm_bias`` copies the
       pairs' length, and the pairs take their gate voltage from its
       current through the replica.
   * - R13
     - Cn buys nothing on B1 to B4, so a least-current study drives it
       down until the doubled-capacitor fault no longer fails B5.
     - high
     - The neutralization sweep sets Cn/Cgd and the study keeps the ratio.
     - The neutralization sweep set Cn/Cgd at 0.80 in design.toml, and at
       twice that Cn B5 fails on the block at every corner (-1.862 at
       ss_hot_rlow, Neutralization of the core block, section 5). The
       sizing study sets Cn of every trial to 0.80 of its Cgd at tt and has
       no Cn variable (Sizing study of the core block, section 1). The fault is not
       built yet (pending row ``fault:neutcap_doubled``).
   * - R14
     - Every ring instance carries its generator's vss label, so a ring
       whose strap to the block's ground is cut still read vss.
     - high
     - The ring is traced through metal and vias to a ground pin of the
       top cell, and labels below the top cell are not read.
     - The cut-strap cases of the two-pair cell and
       ``test_ring_from_a_subcell_with_only_its_own_label_fails`` in
       tests/test_guardring_check.py. The fault ``lna_guardring_strap`` of
       signoff/lna.toml leaves out the upper stage-2 ring's strap to vss in
       the core block's layout and is caught (lna and cgm_bias datasheet,
       section 10.4).
   * - R15
     - A sentence of the plan read as if rows decided by the kit's models
       gated nothing.
     - low
     - Reworded, such rows bind, and layout-sensitive rows stand beside
       them.
     - The locked DP_GM and DP_OS rows, and the rows of section 4.
   * - R16
     - The first numbers were taken between 200 ohm differential ports.
       Between 100 ohm ports S21 is 10.4 dB, and a search of about 4,000
       schematics found none with 14 dB and a 2 GHz edge at 8 mA or less.
     - high
     - The study maximises worst-corner S21 against worst-corner current,
       B2 stays unmet with its best figure unless a topology lever closes
       it, and the negative-capacitance pair is the first lever.
     - The sizing study's fronts against B1 and B2 and its three recorded
       attempts (Sizing study of the core block, section 4): 8.83, 9.27 and 12.44 dB
       within B1, so B2 stays in signoff/pending with 12.44 dB. The gm
       floor of the pair was derived from the 200 ohm figure, and the
       primitives datasheet, section 2.6, says so.
   * - R17
     - With the negative-capacitance lever and a first-cut reference, no
       sample met B2 and B3 at every corner, because the reference let
       gm RL spread over the corners.
     - high
     - The reference holds gm RL flat over the corners, the pair's boost
       stays modest, and the study judges all eight corners.
     - The dc bench prints gm RL of each stage and of the pair at every
       corner (lna datasheet section 5). With the cascoded ``cgm_bias``,
       gm RL1 spreads by 1.2 dB and gm RL2 by 1.2 dB, and the pair's gm
       RL1 stays between 0.66 and 0.68. The study is not built yet
       (pending row ``study:sizing``).

4 Repairs of the pair and the ring
==================================

The findings below came from the rc extraction of the test cells and from
the rows that the pair's layout moves, with the figures of the primitives
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The pair was extracted with capacitance alone, so the gm rows did
       not see the source, drain and gate wiring, and the least gm lay
       within 1 % of its floor at ss_hot.
     - medium
     - Every test cell is extracted with "rc". The least gm is then
       0.19018 mS/um, within 0.1 % of the floor, and the row passes.
     - ``signoff run signoff/primitives.toml`` (rows DP_GM_*), the "c"
       and "rc" table of the datasheet, section 2.7, and
       ``test_tail_resistance_against_the_hand_calculation`` in
       tests/test_diffpair_wiring.py (3.99 against 4.04 ohm).
   * - L1
     - No row measured the offset that the layout itself leaves. With
       "rc" the single-row 8 um pair shows 0.31 mV, because its end
       source strips carry one finger and the others two.
     - medium
     - Rows DP_VOS_* bound the systematic offset at 0.9 mV at every
       corner.
     - ``signoff run signoff/primitives.toml`` (rows DP_VOS_*), and
       ``test_offset_has_its_size_and_sense`` in
       tests/test_diffpair_bench.py for the figure's size and sense.
   * - L2
     - No row measured the balance of the halves' drain-to-gate coupling,
       which the earlier bus order had upset.
     - medium
     - Rows DP_BAL_OWN_* and DP_BAL_CROSS_* on the extracted netlist,
       read by the project's balance bench, and the planted fault
       ``pair_bus_order``.
     - tests/test_balance.py, ``test_balance_against_the_datasheet`` in
       tests/test_diffpair_wiring.py, and the fault run of
       ``signoff run signoff/primitives.toml`` (9.40 % against 3 %).
   * - L3
     - In the single-row 8 um pair both gate straps lay over ``dp``
       strips, so ``gp`` coupled to its own drain and ``gn`` across to
       ``dp`` (0.202 against 0.183 fF), with no second row to balance it.
     - low
     - A single row puts its straps one finger pitch apart, with both
       gate straps over tail strips.
     - ``test_single_row_gate_straps_lie_over_tail_strips`` in
       tests/test_diffpair.py, and rows DP_BAL_*_W8.

5 Neutralization capacitor
==========================

The rows below came from building the capacitor and its bench, with the
figures of the primitives datasheet, section 3. A1 is the first review's
note on the capacitor screen.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - The screen scores the wanted coupling alone, while coupling from a
       drain to its own gate undoes neutralization. Whether Magic extracts
       lateral finger capacitance at all was open.
     - medium
     - The bench prints the unwanted coupling beside the wanted one for
       every cell, and the screen reports both. The kit's Magic rules hold
       sidewall coefficients for every metal.
     - ``test_extracted_capacitance_against_the_hand_calculation`` in
       tests/test_neutcap.py (21.43 fF extracted against 20.84 fF from
       the sidewall terms), and the ``own`` figures of the bench. The
       screen reports ``own`` beside the wanted coupling for each of its
       11 cells, 0 fF in every one, since no extracted netlist of the
       screen holds a capacitor from a drain to its own gate (Geometry
       screen of the neutralization capacitor, section 5.1, ``make
       screen`` at 2e4d158).
   * - N1
     - Vias in neighbouring fingers 0.22 um apart, legal in the kit's
       deck, were joined into one cut by Magic's GDS reading, so LVS
       found ``dp`` shorted to ``gn`` and ``dn`` to ``gp`` while KLayout's
       own connectivity showed the nets apart.
     - high
     - No finger holds a via. The two layers of every finger meet through
       the via rows of the spines.
     - ``test_vias_lie_in_spines_and_terminals_only`` in
       tests/test_neutcap.py, and the lvs of the four test cells in
       ``signoff run signoff/primitives.toml``.
   * - N2
     - The extracted pair is written finger by finger with
       ``pre_layout=0``, and its device Cgd differs from the schematic's:
       28.58 fF against 24.46 fF for the 60 um device at tt. Subtracting
       the schematic's Cgd would report 4 fF too much unwanted coupling,
       and a Cn aimed at the schematic's Cgd would be 14 % short.
     - high
     - The bench subtracts the Cgd of one lone finger written as the
       extraction writes it. The neutralization sweep must take Cgd in
       the same form.
     - ``test_known_capacitors_read_back`` in
       tests/test_neutcap_bench.py (3.0 fF of own coupling read back),
       and the netlist sums of the datasheet, section 3.7. The
       neutralization sweep writes the pairs finger by finger and takes
       Cgd in that form (Neutralization of the core block, section 1).

6 Cascode mirror and resistor array
===================================

The rows below came from building the mirror, the resistor array and
their benches, with the figures of the primitives datasheet, sections 4
and 5.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The kit's pmos PCell draws some of its gate and Metal1 boxes twice,
       so a generator that counts the PCell's boxes finds 19 gates and 21
       strips for ``ng=18``.
     - medium
     - The mirror generator reads distinct boxes from the PCell.
     - The three pmos test cells of ``cascmirror``, drawn, DRC-clean and
       LVS-clean in ``signoff run signoff/primitives.toml``, and
       ``test_gate_count_and_labels`` in tests/test_cascmirror.py.
   * - M2
     - The kit's rppd model card adds 0.006 um to the width a second time,
       so the model gives 0.28 % less than the PCell's label at 2 um and
       0.56 % less at 1 um, the value that the subcircuit states.
     - low
     - The stated value keeps the PCell's label. The bench measures each
       array against the kit's own strings at the same corner, so the
       offset does not enter its rows.
     - ``test_schematic_against_the_hand_calculation`` in
       tests/test_rppdarray_bench.py, within 0.5 % on 2 um units.
   * - M3
     - The kit's resistor mismatch library draws every deviation with a
       mean of one sigma (``gauss(1, 1, 1)``), so mismatch samples read
       0.27 to 0.44 % above the typical value on average.
     - low
     - The mismatch rows use the difference of two resistors, which the
       common shift leaves alone, and the datasheet states the shift.
     - The RP_MM_SIGMA_* rows of the locked signoff/primitives.limits.toml; the primitives
       datasheet, section 5.7.
   * - M4
     - At its test bias the low-voltage cascode keeps 1 % of its current
       down to 0.28 to 0.40 V from its rail, and a pair with its gates at
       0.7 V has its sources only 0.01 to 0.12 V above ground, so the
       mirror cannot serve as a tail there.
     - medium
     - The mirror feeds diodes at the pairs' Vgs (0.58 V or more at every
       corner), and its rows bound the least output voltage at 0.45 V. A
       tail stays out of the block unless the gate bias is raised.
     - The CM_VMIN_* rows of the locked signoff/primitives.limits.toml, and the stand-in
       curves of tests/test_cascmirror_bench.py. The block's topology is
       not built yet (pending row ``review:cold_slow_headroom``).

7 Review of the capacitor, mirror and array landings
====================================================

The review re-ran the sign-off on a clean clone, probed the guard-ring
check with edited copies of the landed cells, read the kit's resistor
mismatch model, and re-ran the corner search of the core block with kit
passives and three levers. A further reading of the changed plan gave
R19 to R21. The project's own rows of the primitives now stand in the
locked signoff/primitives.limits.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P3
     - diffpair_w8_nf4 with its own ring cut across one side in Activ,
       pSD and Metal1, inside one more closed ring drawn by
       ``guardring.surround``, passed the check, because each gate was
       judged against its innermost closed loop, which was the outer ring.
     - high
     - The hole of the innermost loop round a gate must hold no other p+
       tap within its bounding box, so an opened pair ring fails inside an
       outer ring, joined to it or not (primitives datasheet, section 1.4).
     - ``test_two_ringed_pairs_inside_an_outer_ring_pass``,
       ``test_one_opened_ring_of_two_fails`` with the outer ring (Activ,
       pSD and Metal1, either pair),
       ``test_single_opened_ring_inside_an_outer_ring_fails`` (each layer
       and all three, the probe's case) and
       ``test_opened_ring_tied_to_the_outer_ring_fails`` in
       tests/test_guardring_check.py. A closed ring joined to the outer
       one by a p+ strap without Metal1 fails the check, a listed miss
       (pending row ``test:guardring_tied_ring``).
   * - P4
     - The pair bench found the offset with ``meas ... when id=0`` in a
       sweep of +-20 mV, so an offset outside the sweep voided the run
       instead of printing a failing figure.
     - low
     - Past the sweep the offset is taken on the tangent at the nearer
       end, which prints a figure past 20 mV that fails DP_VOS and, as a
       sample, DP_OS.
     - ``test_offset_past_the_sweep_prints_a_failing_figure`` in
       tests/test_diffpair_bench.py (21 and 30 mV of either sign). The 48
       spec items of ``signoff run signoff/primitives.toml`` read the same
       on commits 4645594 and e95e966, before and after the change.
   * - R18
     - A corner search with kit passives and ideal sinks met B1 to B3
       only with no margin and with the negative-capacitance pair's sinks
       at -0.05 to 0.04 V. With the pair's gates coupled through
       capacitors and real single-device sinks, the best point was
       13.87 dB, 1.96 GHz and 8.11 mA.
     - high
     - The reference is cascoded, capacitive degeneration of stage 2 is
       the third lever, and B2 or B3 may end out of reach after three
       recorded attempts.
     - Not built yet (pending rows ``review:recorded_attempts``,
       ``study:sizing`` and ``cell:cgm_bias``).
   * - R19
     - Each split tail of stage 2 needs a sink, and a low-voltage cascode
       sink with Vgs2 and body effect puts the stage-2 gates at 1.13 to
       1.23 V, at or above the 1.14 V supply.
     - high
     - Single-device sinks of the mirror primitive, and the gate-side
       stack against vdd at ss_hot_rlow and ss_cold in the hand budget
       and the headroom table.
     - Neither form has split tails yet. With grounded sources each
       stage's gates sit one Vgs over ground (0.56 to 0.66 V, lna
       datasheet section 2), and HEAD covers every device. The sinks of
       stage-2 degeneration are not built yet (pending row
       ``review:gate_side_headroom``).
   * - R20
     - Coupling the negative-capacitance pair's gates through capacitors
       lifts its sources but lowers its own Vds by as much, so a cascode
       sink fits at no corner.
     - medium
     - Single-device sinks sized with the pair device's own vdsat plus
       50 mV, or rppd source resistors that keep its DC loop gain under 1.
     - The ``ncap`` form couples the gates through ``cap_cmim`` and biases
       them from vdd, with low-voltage ``cascmirror`` sinks as the core
       block's issue asks. HEAD reads 45.7 mV at ss_cold and 49.5 mV at fs
       there, so the form is not selected and the miss stands in pending
       row ``review:ncap_pair_sinks``.
   * - R21
     - A cascode gate for the reference from two stacked diodes needs
       1.04 to 1.1 V and left the 1:K cascode with 76 mV at ss_cold.
     - medium
     - The cascode gate comes from one diode over a triode or long-L
       device, or from a resistor drop, at about Vgs + 0.25 V, and the
       reference's bench steps the supply from 1.14 to 1.26 V.
     - vcn of ``cgm_bias`` is one diode over an rppd drop of about
       0.27 V, and its devices are in HEAD. The project row REF_SUPPLY
       bounds the feed's change over 1.14 to 1.26 V to 5 % (3.3 % at
       ss_cold). On the extracted reference REF_HEAD reads 84.4 mV and
       REF_SENS_IBN 28.3 %/V at ss_cold (lna and cgm_bias datasheet,
       section 9.3, run at 5dc0a77).
   * - R22
     - The corner search's 10 pF output blocks read 1.6 kohm at 10 MHz,
       so the bench, not the block, set mu at the low end of B5.
     - medium
     - The DC-blocked bench uses 10 nF blocks and states their value.
     - The dc and ports benches run through 10 nF blocks to 50 ohm per
       side, and the least differential mu through them reads within
       0.002 of the floating ports' at 10 MHz (lna datasheet, section
       8.2). On the extracted LNA not built yet (pending row
       ``review:dc_blocks``).
   * - K1
     - The kit's rppd mismatch model draws its deviations with a mean of
       one sigma, so mismatch samples of one resistor read high.
     - low
     - No change to the design. Rows on rppd mismatch use the difference
       of two resistors. This is M3 of section 6.
     - The RP_MM_SIGMA_* rows of the locked
       signoff/primitives.limits.toml, and the primitives datasheet,
       section 5.7.

8 Core block schematics
=======================

The schematics of ``lna`` and ``cgm_bias``, their dc bench and their
start-up bench found the cases below while they were built. The failing
figures come from ``signoff sim signoff/lna.toml`` runs on the schematic
of intermediate designs in the working tree, which no commit holds. The
figures after each fix come from the runs named in the lna datasheet,
section 5, and the tests named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A pmos ``cascmirror`` feeding a diode replica from a sink of the
       reference did not fit. Its reference-side cascode keeps only
       Vsg - vsd of the mirror device, and the kit's pmos gave Vsg - 2
       vdsat of 0.16 V at best, so the cascode kept 10 mV over vdsat at
       sf.
     - high
     - The replica is an nmos ``cascmirror`` 1:2 at L = 0.13 um with its
       output tied to its input, fed by a pmos output of ``cgm_bias``.
     - HEAD on the schematic at every corner.
   * - S2
     - The first start-up pulled n1 up from the pmos gates and left the
       reference at 16 nA at ss_cold in the ``ncap`` form, because vcn,
       fed from the pmos gates, held the cascodes off and n1 took no
       current. With the pull-up made weaker, a start-up sensing n1 was
       released as n1 drifted to 0.4 V during the ramp, and the core
       started 1.3 us after the ramp at ss_hot.
     - high
     - XS1 sinks the pmos gates to ground, and XS3 senses vcn.
     - REF_START and REF_SETTLE on the schematic at every corner in both
       forms. ``test_the_reference_needs_its_start_up_at_ss_cold`` and
       ``test_a_slow_ramp_starts_the_reference_at_ss_cold`` in
       tests/test_startup_bench.py.
   * - S3
     - HEAD leaves out devices under 1 uA, and the start-up pull-up at
       L = 10 um carried 0.96 uA at ff_cold, so the row hung on its floor.
     - medium
     - The pull-up is 0.15 / 40 um and carries 0.24 uA at most.
     - ``test_devices_under_the_current_floor_are_left_out`` in
       tests/test_lna_dc_bench.py, at 0.99 and 1.01 uA. The figure is in
       the lna datasheet, section 1.3.
   * - S4
     - With the reference's pmos at L = 0.5 um the feed into ``ibn``
       changed by 5.1 % over 1.14 to 1.26 V at ss_cold.
     - medium
     - The reference's pmos are 80 / 1 um, and the feed changes by 3.3 %
       at most.
     - REF_SUPPLY on the schematic at every corner.

9 Core block S-parameter bench
==============================

The S-parameter and two-tone benches, the Cgd study and their mismatch
runs found the cases below. The figures come from the runs named in the
lna datasheet, section 7, at commit f2e9642.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S5
     - The reference's core current has a sigma of 13 % over 40 mismatch
       samples at tt, because the threshold mismatch of its 1:K devices
       (1.25 and 5 um at L = 0.13 um) adds to the 0.1 V across XRS. S21
       at 1 GHz then has a sigma of 0.88 dB, the supply current spreads
       from 5.40 to 7.51 mA, and ``vcn`` moves the replica's cascode so
       that its mirror device keeps -0.7 mV over vdsat in one sample.
       B1 and HEAD are judged at the corners only and catch none of it.
     - high
     - The reference's devices are sized for mismatch when it is laid
       out, and its mismatch sigma is reported with its layout.
     - The row REF_IBN_MM reads the feed's sigma over mean on the
       extracted reference, 0.145 against 0.05, and stands in
       signoff/pending. XN1 and XN2 set it, and scaling the core by 4
       did not preserve its operating point (lna and cgm_bias datasheet,
       section 9.6). Not met (pending row ``review:reference_mismatch``).
   * - S6
     - The hand budget took Cgd from a 10 um, 4-finger device, 0.43 to
       0.46 fF/um. The block's devices of 16 to 28 fingers read 0.385 to
       0.417 fF/um, because the model's outer fringe capacitance per um
       falls with the number of fingers.
     - low
     - The datasheet gives Cgd of each stage's device at its operating
       point, and the neutralization sweep takes Cgd from the device of
       the block.
     - ``farpaircells.study.cgd`` and tests/test_cgd.py, which hold cgd +
       cgdol against -Im(Y12)/omega of a lone copy.
   * - S7
     - The ``ncap`` form's pair is coupled through its gate capacitors,
       so its boost is band-limited. \|S21\| rises from 9.4 dB at
       100 MHz to 13.7 dB near 1 GHz at tt, the band begins at 0.17 to
       0.26 GHz and is 1.52 to 2.00 GHz wide, and B3 is missed at every
       corner. Its third-order product rises by only 2.3 to 2.6 dB/dB at
       -40 dBm.
     - medium
     - The ``plain`` form stays selected. The sizing study judges the
       ``ncap`` form with the same bench.
     - The ``ncap`` table in the lna datasheet, section 7.4.

10 Review of the schematic landings
===================================

This review read the schematic landings, ran .ci/run on a clean clone
with an empty HOME on two cores, and simulated the ``plain`` form with a
bench of its own, which agreed with the project's S21 and band at all
eight corners within 0.01 dB and 0.01 GHz. A second reviewer read the
plan of the core block's layout with hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - cells/lna.spice holds no Cn, so its B2 to B6 items judge a block
       without the capacitors that the layout will carry. At a higher
       stage-1 gain, Cn at Cgd cost 0.26 dB and 0.19 GHz.
     - high
     - Every study figure is taken with Cn in the netlist, the datasheet
       says that its schematic tables hold no Cn and gives the figures
       with Cn, and the extracted band over the study band feeds the
       sizing study as a margin.
     - ``python -m farpaircells.blocks.lna --study`` writes the block
       with Cn and its pairs finger by finger into build/, and
       tests/test_neutralization.py holds its capacitors. With the chosen
       Cn the ``plain`` form loses 0.16 to 0.25 dB of S21 and 0.61 to
       0.86 GHz of band (Neutralization of the core block, section 4). The lna
       datasheet, sections 1.1, 7.2 and 8.2, says that the schematic holds
       no Cn, and its section 7.8 sets the schematic figures beside those
       with Cn at every corner; each pending row of a schematic item says
       so too. The band ratio of the first extraction is not built yet
       (pending row ``review:band_ratio``).
   * - R24
     - With /usr/local/bin:/usr/bin:/bin as PATH, python3 is 3.13 and
       ``make test`` stops, because the project pins 3.11.
     - medium
     - The Makefile builds the venv with python3.11 where one is found
       and stops with a message naming both versions where the Python
       is another, and .ci/run installs Python 3.11 where none is.
     - .ci/run puts /usr/local/bin, /usr/bin and /bin first on its PATH
       before it builds the venv, and ran green on a clean clone with
       that PATH (README, sections 2 and 4).
   * - L1
     - With Cn at Cgd and the extraction's added load on the stage-1
       drains, the band falls near 1.52 to 1.58 GHz at the higher
       stage-1 gain, and buying 2 GHz back costs about 2.2 dB of S21.
     - high
     - The load study is repeated with Cn and an extraction allowance
       on the stage-1 node, as the first recorded attempt on B2.
     - Every trial of the sizing study carries the allowance (40.97 fF at
       the chosen point), and the ``plain`` run is the first recorded
       attempt, 8.83 dB within B1 (Sizing study of the core block, sections 1 and 4).
   * - L2
     - A band ratio against the schematic, which holds no Cn, counts
       Cn's cost twice.
     - medium
     - The ratio is taken against the study netlist with Cn at its
       extracted value.
     - Not built yet (pending row ``review:band_ratio``).
   * - L3
     - Cn at +20 % costs band too, and only B5 and B6 were held at the
       tolerance ends.
     - medium
     - B3 is held at both ends as well.
     - B3, B5 and B6 at 0.8 and 1.2 Cn on the study netlist at every
       corner, in Neutralization of the core block, section 4 (3.01 GHz at
       worst, at ss_cold with Cn at +20 %), and B3 as a constraint of the
       sizing study at both ends, 2.17 GHz at worst for the chosen point
       (Sizing study of the core block, section 5). On the extracted block not built yet
       (pending row ``review:neutcap_spread``).
   * - L4
     - Track widths, contact rows and via arrays were not sized from the
       branch currents, and a single cut on a 2 mA branch runs at 3.4 to
       5 times its limit.
     - high
     - The study writes each branch's largest current into design.toml,
       the generator sizes the wiring from it, and a test compares those
       currents with the dc bench.
     - The generator sizes every DC track, contact row and via array of
       lna and of its pairs and arrays from the committed table
       src/farpaircells/currents.toml and refuses a smaller one
       (tests/test_ratings.py, tests/test_dc_sizing.py,
       tests/test_lna_layout.py; lna and cgm_bias datasheet, section
       10.3). The table is written by its own deck at the eight corners
       and compared with that deck at tt, not with the dc bench of a
       signed-off run, and holds no crossing; both stay open in the
       pending row ``review:branch_currents``.
   * - L5
     - A 4 mA stage-2 return on 2 um of Metal2 drops about 10.6 mV,
       which comes off the pair's Vgs against the replica.
     - medium
     - The replica's source is tied to each pair's common source by a
       track that carries no current, and the return is sized for under
       1 mV.
     - Not built yet (pending row ``review:replica_sense``).

11 Neutralization, bias and port benches
========================================

The neutralization and gate-bias sweeps and the ports and kick benches
found the cases below. The figures come from the runs named in
Neutralization of the core block and in the lna datasheet, section 8.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S8
     - A stage on its own between 100 ohm ports is unconditionally stable
       only between about 0.92 and 1.07 Cgd, a window narrower than the
       +-20 % tolerance of Cn. The rule of the plan, the largest Gmax
       whose +20 % point keeps mu above 1, chooses 0.80 Cgd, where the
       lone stage's least mu is 0.711 (stage 1) and 0.603 (stage 2).
     - medium
     - No change. The rule is kept, and the block is judged on its own
       terminations by B5, DCB_MU and CM_MU, which hold at 0.8, 1.0 and
       1.2 times the chosen Cn at every corner on the study netlist.
     - Neutralization of the core block, sections 2.4 and 4, and
       ``test_the_stage_without_cn_is_not_unconditionally_stable`` in
       tests/test_neutralization.py.
   * - S9
     - On the study netlist, whose pairs are written finger by finger,
       the kick bench's transient took 0.1 ps steps at ss_cold with the
       trapezoidal rule (3 min for each tap), and with either method
       stopped with a time step too small on the rppd models' flow nodes
       at other corners.
     - medium
     - The kick bench sets abstol to 100 pA, against the default 1 pA.
     - The kick bench on the study netlists at every corner, in
       Neutralization of the core block, section 6.
   * - S10
     - The kick post script divided by the first window's swing, so a
       waveform that stepped at the kick and stayed flat crashed it.
     - low
     - Such a run fails as broken input.
     - ``test_a_step_without_swing_in_the_first_window_exits_1`` in
       tests/test_lna_kick_bench.py.

12 Sizing study
===============

The sizing study and the source-impedance study found the cases below.
The figures come from the runs named in Sizing study of the core block
and in Source impedance of the core block.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S11
     - No point of the ``plain`` or ``ncap`` form met B2 within B1 with Cn
       and the extraction allowance, and the third lever reached 12.44 dB
       at 7.59 mA, 1.56 dB short at ss_hot.
     - high
     - The ``cdeg`` form comes closest and is selected. B2 stays unmet
       with its best figure and the three attempts.
     - Sizing study of the core block, section 4, and the pending rows
       ``lna:spec:B2`` and ``lna:spec:B2/schematic``.
   * - S12
     - The Cgd study places a grounded copy beside each stage's device,
       which cannot take the bias of stage 2 in the ``cdeg`` form, whose
       sources sit above ground.
     - low
     - The Cgd study refuses such a form with a clear error, and the
       sizing study sums the degenerated stage's Cgd finger by finger.
     - ``test_a_form_with_stage_2_degenerated_fails`` in
       tests/test_cgd.py, and the Cn and Cgd of every trial in the
       journals.
   * - S13
     - The lone-stage neutralization sweep was made for grounded-source
       stages, so the ratio of the degenerated stage 2 is taken over from
       the ``plain`` form without a sweep of its own.
     - medium
     - B5 and B6 hold at 0.8 and 1.2 Cn at every corner in the study.
       The sweep of the degenerated stage stays open.
     - Sizing study of the core block, section 5, and the pending row
       ``study:neutralization_cdeg``.
   * - S14
     - ``rf.max_gain``, like scikit-rf's ``max_gain``, gives the maximum
       available gain wherever K > 1, without asking for \|Delta\| < 1,
       where the two-port is not unconditionally stable and no
       simultaneous match exists.
     - low
     - No change to the figure, which gates nothing. The source-impedance
       study takes Gamma_MS only where K > 1 and \|Delta\| < 1. The
       block's Gmax in the lna datasheet is of a two-port with mu above 1
       at every corner.
     - The K > 1, \|Delta\| > 1 case of tests/test_source_impedance.py.

13 Review of the chosen form
============================

The fifth review read the landings of the neutralization, bias, port
and kick benches, the sizing and source-impedance studies and the
capacitor screen, and then the plan of the chosen form and of its
capacitors and resistors in the layout, with schematic runs of the chosen
form. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The plan drew the 4.30 pF between the stage-2 sources as two
       halves in anti-parallel in the layout, while cells/lna.spice held
       one ``cap_cmim``. The kit's LVS neither swaps a MIM's terminals
       nor merges two MIMs of opposite orientation, so the layout could
       never match.
     - high
     - The generator writes both halves, 53.5 by 26.75 um, with their
       orientation into cells/lna.spice and the study netlist, and
       design.toml says so. A side without a legal half (off the 10 nm
       step, under Mim.a or over Mim.g) is refused.
     - ``test_the_degeneration_capacitor_is_two_halves_in_anti_parallel``,
       ``test_the_study_netlist_holds_the_same_halves`` and
       ``test_a_side_without_a_legal_half_is_refused`` in
       tests/test_blocks.py. The schematic figures at 0df0c38 beside
       those of 35ab53e, within 0.003 dB of S21 and 1 MHz of band (lna
       and cgm_bias datasheet, section 7.11). The lvs check of lna in
       ``signoff run signoff/lna.toml`` matches both halves with their
       orientation (lna and cgm_bias datasheet, section 10.5).
   * - D2
     - signoff counts a fault only where it fails an item that passes
       without it. B2 already fails at ss_hot, so the halved input pair
       can never be caught on spec:B2, although it takes S21 from 14.39
       to 11.51 dB at tt.
     - medium
     - The spec:B2 entry stays with its miss listed and both figures
       while B2 is unmet, and a second entry of the same patch is held on
       spec:B4 on the extracted block.
     - tests/faults/input_pair_halved.patch, and the pending rows
       ``fault:input_pair_halved`` and ``fault:input_pair_halved_b4``
       with the patch's schematic figures at 0df0c38: S21 from 14.39 to
       11.51 dB at tt and from 13.21 to 10.47 dB at ss_hot, NF at ss_hot
       from 4.02 to 6.13 dB. The ``[[fault]]`` entries are not built yet.
   * - D3
     - Past 1.3 times the chosen Cn the block's least mu does not fall
       gently: the review read 1.15 to 1.19 at 1.3 times and down to
       -1.28 at 1.35 times, from stage 1 alone. The +-20 % tolerance
       comes from the area capacitance, and the process specification
       gives no spread for the lateral coupling that sets the comb.
     - medium
     - The neutralization study gives the Cn ratio at which the least
       mu first falls to 1 or under, for each stage and for both
       together at every corner, and the design keeps it at 1.3 times
       the chosen Cn or more.
     - ``python -m farpaircells.study.cliff`` at 69715bb (Neutralization
       of the core block, section 7): stage 1 alone and both stages
       first fall at 1.06 Cgd, 1.325 times the chosen 0.80, at ss_hot
       and ss_cold, and stage 2 alone never up to 2 Cgd, so the ratio
       stands. tests/test_cliff.py, and the sp bench on study netlists
       at 1.3, 1.3125 and 1.325 times Cn as a second simulation.
   * - D4
     - Putting each coupling capacitor's bottom plate on the stage-2
       gate gave 9 MHz more band at ss_cold and 0.04 dB less S21 at
       ss_hot, since the gate side loads the drain through the coupling
       capacitor.
     - low
     - The bottom plate stays on the stage-1 drain, as the allowance
       counts it, and no margin is claimed.
     - cells/lna.spice writes ``XK1`` and ``XK2`` with their second
       terminal, the bottom plate, on the stage-1 drain since 0872700
       (``test_each_coupling_capacitor_has_its_bottom_plate_on_the_stage_1_drain``
       in tests/test_blocks.py). The extracted drain capacitance beside
       the allowance is not built yet (pending row ``review:band_ratio``).
   * - D5
     - Tracks, cuts and rppd were to be sized from the currents at
       1.2 V, while the supply reaches 1.26 V, where the block draws 3 to
       5 % more.
     - low
     - The currents for the ratings are taken at 1.26 V over the
       corners and the crossings.
     - src/farpaircells/currents.toml holds every branch at 1.26 V at
       the eight corners, and the generator sizes the tracks for 1.10
       times its highest value, which covers the 7.94 mA of the ff
       crossing (lna and cgm_bias datasheet, section 10.3). The crossings
       themselves are not run, which the pending row
       ``review:branch_currents`` keeps open.
