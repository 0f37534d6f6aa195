==========================
farpaircells design review
==========================

The plan of the project was reviewed twice. The first review worked
concrete cases on the kit models, and its findings R1 to R10 are carried
in the plan. The second review read the plan and the specification
without simulation, and its cases C1 to C4 are entered here where they
held for the plan. Each row names the test or run that covers it, or
says that the part is not built yet. Every part that is not built yet has
a row in signoff/pending.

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
     - The step times of ``.ci/run`` in section 4 of the README. Only the
       primitives run exists so far, so the split is not yet tested
       against the LNA's share.
   * - R2
     - The constant-gm reference raises the current by up to 1.42 at slow
       and hot corners, so B1 fails, and at ff_cold_rhigh S21 falls under
       14 dB. The sizing held its constraints at three corners only.
     - high
     - B1 counts ``lna`` and ``cgm_bias`` together, a tt budget of about
       5.5 mA, and sizing constraints at all seven corners.
     - Not built yet (sizing study, ``signoff run signoff/lna.toml``).
   * - R3
     - A direct coupling from stage 1 to stage 2 leaves no headroom for a
       tail at ss_hot_rlow.
     - high
     - Stages coupled through ``cap_cmim`` with their own gate bias; a tail
       only where it keeps 50 mV over vdsat at ss_hot_rlow and ss_hot.
     - Not built yet (headroom table of the sizing study).
   * - R4
     - ngspice refers NF to the circuit temperature, so a failing NF at
       ss_hot reads as a pass.
     - high
     - The post script refers NF and NFmin to 290 K from the corner
       temperature.
     - Not built yet (pytest case of a 100 ohm resistor at 85 C against
       3.49 dB).
   * - R5
     - A guard-ring check that merged all layers saw a closed ring with a
       gap in Activ or pSD under whole Metal1.
     - high
     - Separate closed loops for the p+ tap and Metal1, and contacts along
       the whole ring.
     - tests/test_guardring_check.py, with 1 nm and 5 nm gaps in Activ
       alone, pSD alone and Metal1 alone. The fault ``guardring_open`` in
       signoff/primitives.toml, caught on every pair and ring test cell.
       The same fault on the LNA's rings is not built yet.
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
     - Not built yet (pytest cases of the sp post script).
   * - R8
     - The sizing study was budgeted for 8 cores and needed a database
       server.
     - medium
     - Trial count from the measured cost of one trial on 2 cores, 30
       minutes at most; an Optuna journal file instead of a server.
     - Not built yet (trial count and wall time in the study report).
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
     - Not built yet (pytest of rf.py).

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
     - Not built yet (pending row ``review:common_mode``).
   * - C2
     - The finger capacitor has no process corner, so every corner and
       mismatch sample sees the same Cn, and B5 is judged at one value
       only although metal spread and extraction error move it.
     - A stated Cn tolerance covering metal thickness, spacing and the
       extraction error, and B5 and B6 at both ends of it at every corner,
       in the sizing constraints and again on the extracted LNA.
     - Not built yet (pending row ``review:neutcap_spread``).
   * - C3
     - ss at -40 C and 1.14 V has the highest thresholds and the lowest
       supply, but no corner covers it, the headroom report covers only the
       hot ss corners, and the crossing run uses the DC bench alone, whose
       B1 passes more easily when the bias collapses.
     - The crossings run the DC and S-parameter benches against B1 to B6,
       ss at -40 C and 1.14 V is named among them, and it is added to the
       headroom report.
     - Not built yet (pending row ``review:cold_slow_headroom``).
   * - C4
     - The four signal pins carry DC bias, but nothing in the plan says who
       blocks it. The bench's floating 100 ohm ports draw no DC current,
       while a grounded balun centre tap or 50 ohm per side to ground would
       switch stage 1 off or pull stage 2 out of saturation.
     - All four signal pins need external DC blocks, and their bias
       voltages are given in the symbol and the datasheet. One bench runs
       with 50 ohm per side to ground through such blocks.
     - Not built yet (pending row ``review:dc_blocks``).
