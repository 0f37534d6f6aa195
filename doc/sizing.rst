=================================
Sizing study of the core block
=================================

1 Design
========

The sizes of ``lna`` and of the reference's feed are chosen by a
multi-objective search over the eight corners. Optuna's TPE sampler
(multivariate, with a constant liar for trials that run at once) draws a
point, the point is written as a study netlist, and batch ngspice runs
measure it at every corner. The two objectives are the worst-corner S21 at
1 GHz, raised, and the worst-corner supply current at 1.2 V with the
reference counted, lowered. B3 to B6 and the headroom of 50 mV are
constraints at every corner, and B3, B5 and B6 hold with Cn at 0.8 and 1.2
times its value as well (design review L3). The limits are read from the
locked specification.

Cn of each stage is no variable. Every trial first runs the operating
point at tt and sums cgd + cgdol of each stage's + side finger by finger,
and sets Cn to 0.80 of that sum, the ratio that Neutralization of the core
block chose (design review R13). Each stage-1 drain also carries an
extraction allowance to ground (design review L1): a fifth of stage 2's
input capacitance at 1.286 fF/um, 7 fF of drain wiring and 8/1018 of the
coupling capacitance as its bottom plate, 33.5 fF at design.toml's sizes
before the study.

The study runs on three variants of the block. ``plain`` and ``ncap`` are
the forms of design.toml (lna and cgm_bias datasheet, section 1.2).
``cdeg`` is the third lever of the design plan: the plain form with stage
2's sources apart, each on an rppd resistor to vss and joined by a
``cap_cmim``, so that its gain at low frequency is traded for a zero that
holds the response out past 2 GHz. Each side of the degenerated stage is
one ``diffpair`` with both halves in parallel. Its gates sit one
degeneration drop above the replica, through a resistor on the feed
between ``ibn`` and the replica's diode, of Rs W2 / 12.6 um, so that the
replica and stage 2 carry one current density. The stage-1 gates stay on
the replica's diode.

2 Method
========

2.1 Variables
-------------

The variables and their ranges are listed below. Finger widths and row
counts stay as design.toml has them (2.0 um in two rows for stage 1 of
``plain`` and ``cdeg``, 2.5 um for ``ncap``, 3.0 um in four rows for
stage 2), so the widths move in whole common-centroid steps, and every
value of every range is one that the generators accept
(``test_every_size_of_the_space_is_one_the_generators_accept``). The
stage currents are set by the current density of the replica, so by the
reference's resistor ``rs`` and the feed ratio, times the widths.

.. list-table::
   :header-rows: 1

   * - variable
     - meaning
     - plain
     - ncap
     - cdeg
   * - nf1
     - stage-1 fingers
     - 12 to 64, step 4
     - 8 to 48, step 4
     - 12 to 96, step 4
   * - nf2
     - stage-2 fingers
     - 16 to 56, step 8
     - 16 to 56, step 8
     - 16 to 72, step 8
   * - load1, load2
     - rppd loads (ohm)
     - 200 to 900, 80 to 400
     - 200 to 900, 80 to 400
     - 200 to 900, 80 to 600
   * - feed
     - ``XP4`` of the reference, in its unit pmos
     - 6 to 16
     - 10 to 27
     - 6 to 16
   * - rs
     - reference resistor (ohm)
     - 4000 to 7000, step 250
     - 4000 to 7000, step 250
     - 4000 to 7000, step 250
   * - side
     - coupling ``cap_cmim`` side (um)
     - 12 to 40
     - 12 to 40
     - 12 to 50
   * - rs2
     - stage-2 degeneration (ohm)
     -
     -
     - 30 to 400
   * - dside
     - ``cap_cmim`` between the stage-2 sources (um)
     -
     -
     - 10 to 60

The first run of ``cdeg`` at commit b0e5352 had nf1 up to 64, nf2 up to
56, load2 up to 400 ohm, side up to 40 um, rs2 up to 200 ohm and dside up
to 40 um. Its best points sat at the upper bounds of nf1, rs2 and dside,
so the ranges were widened to those above at commit 20ae8cb and the
variant was run again.

2.2 Trial
---------

A trial writes the study netlist of its point into its own folder under
build/sizing/, runs the operating point at tt for Cgd, sets Cn, and then
runs one ngspice deck at each corner, one after the other, with one
ngspice thread. Each deck takes the supply current at 1.2 V, then at the
corner's supply the operating point of every device for the headroom,
and three S-parameter sweeps between 100 ohm differential ports, with Cn
at 1.0, 0.8 and 1.2 times its value through one deck parameter. Each
sweep runs 20 points a decade from 10 MHz to 20.5 GHz, and a second sweep
at 1, 2 and 3 GHz gives S21 and NF at 1 GHz and S12 at 2 GHz exactly. The
band is interpolated in log f between grid points, and the band and mu
end at the grid's last point under 20 GHz, 19.95 GHz. NF is referred to
290 K. A trial whose ngspice run fails or writes an unreadable output is
recorded as failed and never as a point; none of the runs of section 4
had a failed trial.

Each trial hands its five constraint values to Optuna by name with
``Trial.set_constraint``, from which the TPE sampler reads them, and the
sampler is given no ``constraints_func``, which Optuna 5 marks as
deprecated. tests/test_sizing.py passes with FutureWarning raised as an
error. A run of 4 ``cdeg`` trials with ``--jobs 1`` at 98d3c02 and again
at 69715bb, after the degeneration capacitor was split into halves
(section 6), drew the same points, and each has the same feasibility and
constraint values within 0.01 in both. None of the four is feasible, so
design.toml's point was evaluated by the trial's own code in a run made
for this paragraph, at 98d3c02 and at 0872700. It is feasible in both,
with 12.438 and 12.440 dB at ss_hot and every other worst figure equal
to the printed digit.

2.3 Cost and trial count
------------------------

A probe of 4 ``plain`` trials at commit f7f1648, with two at once on two
cores, took 35.6 s, 16.8 s a trial, so about 8.5 s of wall time a trial,
and the first runs
gave 17 to 19 s for ``plain`` and 24 s for ``ncap`` and ``cdeg``. From
these the trial counts were set to 180 for ``plain``, 140 for ``ncap``
and 170 for ``cdeg``, each to end within 30 minutes on two cores. Each
run of section 4 was pinned to two cores of the development machine with
``taskset`` and ran two trials at once, four runs side by side. The
``plain`` runs ended in 24.9 and 26.3 minutes. The ``ncap`` and first
``cdeg`` runs took 33.2 and 32.9 minutes, 27.3 and 23.3 s a trial, so
their counts were about 10 % too high for a loaded machine. The wider
``cdeg`` run used six cores with six trials at once and ended in 8.3
minutes.

2.4 Journal and workers
-----------------------

Each study is kept in an Optuna journal file,
build/sizing/NAME.journal, and a worker joins the study by its name with
``--journal`` and ``--worker K``, with no server. Every worker runs
trials until the study holds the trial count over all workers, and its
sampler takes the seed 20261222 + K, so that two workers never draw the
same points. The study was run with two workers on one machine, started
together on one journal with ``--trials 8 --jobs 1 --worker 0`` and
``--worker 1`` at commit 89de51f. The journal holds 8 trials, numbered 0
to 7, run by the two workers in turn, with 8 different points and no
trial run twice. The same is tested with a cheap objective in
``test_two_workers_on_one_journal_share_the_trials``.

The commands are as follows.

::

    python -m farpaircells.study.sizing run --form plain --sampler tpe --trials 180 --jobs 2
    python -m farpaircells.study.sizing run --form plain --sampler random --trials 180 --jobs 2
    python -m farpaircells.study.sizing run --form ncap --sampler tpe --trials 140 --jobs 2
    python -m farpaircells.study.sizing run --form cdeg --sampler tpe --trials 170 --jobs 6 --name cdeg_wide_tpe
    python -m farpaircells.study.sizing report JOURNAL:NAME ... --plot doc/figures/sizing.png \
        --csv doc/sizing_fronts.csv --convergence doc/figures/sizing_convergence.png

3 Check against a second simulation
===================================

The study's figures at tt of design.toml's ``plain`` sizes, with the
allowance, were compared once with the signed-off S-parameter bench
(lna and cgm_bias datasheet, section 7.1) run on the same netlist, in
``test_the_study_figures_agree_with_the_sp_bench``. The numbers below
are those of one run of the same comparison at commit 35ab53e.

.. list-table::
   :header-rows: 1

   * - figure
     - study
     - sp bench
   * - S21 at 1 GHz (dB)
     - 10.4002
     - 10.4002
   * - band (GHz)
     - 2.9201
     - 2.9246
   * - NF at 1 GHz (dB)
     - 5.0518
     - 5.0518
   * - least mu
     - 1.8344
     - 1.8331
   * - S12 at 2 GHz (dB)
     - -82.544
     - -82.544

The band differs by 0.15 % through the coarser grid, and mu by 0.07 %,
because its least value lies at the top of the sweep and the study's
grid ends at 19.95 GHz. The test holds them within 2 % and 1 %. The same
test run holds Cn at 0.80 of Cgd, and Cgd at the 26.48 and 33.66 fF of
Neutralization of the core block, section 1.

4 Runs and recorded attempts
============================

Every figure of this section comes from ``python -m
farpaircells.study.sizing report`` on the five journals below. The
``plain`` and ``ncap`` runs and the first ``cdeg`` run were made at
commit b0e5352, the wider ``cdeg`` run at commit 20ae8cb. A point is
feasible where it meets B3 to B6 and the headroom at every corner, with
B3, B5 and B6 at both Cn ends. The hypervolume is the area in the plane
of worst-corner S21 and worst-corner current that the feasible points
dominate, bounded by 0 dB and 16 mA. The trial count to the first
feasible point counts from 1.

.. list-table::
   :header-rows: 1

   * - run
     - sampler
     - trials
     - feasible
     - first feasible
     - hypervolume (dB mA)
     - best S21 within B1
   * - plain
     - TPE
     - 180
     - 99
     - 11
     - 101.95
     - 8.83 dB at 5.80 mA
   * - plain
     - random
     - 180
     - 1
     - 28
     - 67.39
     - 7.01 dB at 6.39 mA
   * - ncap
     - TPE
     - 140
     - 4
     - 103
     - 83.15
     - 9.27 dB at 7.92 mA
   * - cdeg, first ranges
     - TPE
     - 170
     - 88
     - 12
     - 118.94
     - 11.14 dB at 7.78 mA
   * - cdeg
     - TPE
     - 170
     - 75
     - 33
     - 134.60
     - 12.44 dB at 7.59 mA

In the ``plain`` form the TPE search found its first feasible point at
trial 11 and 99 in all, against 1 feasible point at trial 28 for random
search with the same count, seeds and code, and its front dominates
1.5 times the area. In every run the first feasible point also met B1.

The convergence of each run is plotted below as the hypervolume of the
feasible points among its first n trials (doc/figures/sizing_convergence.png,
from the same report with ``--convergence``). The ``plain`` TPE run
reaches 95 % of its final hypervolume by trial 36, while the random run
stays at its one point from trial 28 on.

.. image:: figures/sizing_convergence.png
   :width: 90 %

The fronts are plotted below against the lines of B1 and B2
(doc/figures/sizing.png), and their points are listed in
doc/sizing_fronts.csv.

.. image:: figures/sizing.png
   :width: 90 %

No point of any run meets B2 within B1, so the study chooses in each run
the feasible point that meets B1 with the highest worst-corner S21. The
three runs below are the recorded attempts on B2 of the design plan, each
taken with Cn at its ratio and the extraction allowance on the stage-1
drains (design review L1).

.. list-table::
   :header-rows: 1

   * - attempt
     - lever
     - best S21 within B1
     - what binds
   * - 1
     - ``plain``: the loads, widths, feed and coupling of the grounded-source
       form
     - 8.83 dB at 5.80 mA
     - B3 at ss_cold (2.05 GHz). The front ends at 5.80 mA, because no
       feasible point at a higher current has a higher S21. B3 was missed
       by 59 of the 180 trials.
   * - 2
     - ``ncap``: the negative-capacitance pair on the stage-1 loads
     - 9.27 dB at 7.92 mA
     - B3 with the allowance, missed by 131 of the 140 trials. The pair's
       sinks add their current to B1.
   * - 3
     - ``cdeg``: stage 2 degenerated by rppd and a cap_cmim
     - 12.44 dB at 7.59 mA
     - B3 at ss_cold (2.17 GHz) and B1 at ss_hot_rlow (7.59 mA). S21 at
       ss_hot lies 2.7 dB under that at ff_cold.

The third lever comes closest, 1.56 dB short of B2 at ss_hot, so the
``cdeg`` form is chosen. B2 stays an unmet row in signoff/pending with
this figure and these attempts (design review R16). The fronts do not
show B2 to be out of reach in general: each attempt searched its own
topology within the ranges above and no more.

5 Chosen design
===============

The chosen point is trial 101 of the wider ``cdeg`` run. Its values went
to design.toml under ``[cdeg]``, with ``form = "cdeg"``, and
cells/lna.spice was written from them at commit 35ab53e.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - stage 1
     - 112 um, 56 fingers of 2.0 um in two rows, 425 ohm loads
   * - stage 2
     - 96 um a side, each side a 48 um diffpair with both halves in
       parallel, 555 ohm loads
   * - degeneration
     - 40 ohm from each stage-2 source to vss, a 53.5 um cap_cmim
       (4.30 pF) between the sources
   * - shift resistor
     - 304.8 ohm, 40 ohm x 96 um / 12.6 um
   * - coupling
     - 28 um cap_cmim (1180 fF)
   * - reference
     - rs 5500 ohm, feed 9
   * - Cn
     - 43.81 and 37.75 fF, 0.80 of the finger-by-finger Cgd at tt,
       54.76 and 47.19 fF
   * - allowance
     - 40.97 fF on each stage-1 drain

The study's figures of the chosen point at every corner are given below,
with Cn at its value and the allowance, and B3, B5 and B6 also with Cn at
0.8 and 1.2 times its value (each cell reads nominal, 0.8, 1.2).

.. list-table::
   :header-rows: 1

   * - corner
     - S21 (dB)
     - band (GHz)
     - NF (dB)
     - least mu
     - S12 at 2 GHz (dB)
     - supply at 1.2 V (mA)
     - headroom (mV)
   * - tt
     - 13.75
     - 2.55, 2.55, 2.54
     - 3.26
     - 1.23, 1.26, 1.21
     - -72.9, -62.8, -99.6
     - 6.55
     - 62.5
   * - ss_hot
     - 12.44
     - 2.31, 2.33, 2.30
     - 4.07
     - 1.21, 1.23, 1.19
     - -74.4, -63.4, -110.7
     - 6.06
     - 61.8
   * - ff_cold
     - 15.11
     - 2.75, 2.75, 2.76
     - 2.41
     - 1.25, 1.27, 1.22
     - -71.3, -62.1, -92.3
     - 7.04
     - 66.5
   * - ss_hot_rlow
     - 13.21
     - 2.72, 2.72, 2.71
     - 3.75
     - 1.26, 1.29, 1.24
     - -74.7, -64.1, -106.7
     - 7.59
     - 66.1
   * - ff_cold_rhigh
     - 14.19
     - 2.35, 2.36, 2.35
     - 2.69
     - 1.21, 1.23, 1.18
     - -70.9, -61.4, -93.1
     - 5.62
     - 62.1
   * - sf
     - 13.98
     - 2.53, 2.54, 2.52
     - 3.24
     - 1.23, 1.25, 1.20
     - -73.7, -63.2, -103.5
     - 6.53
     - 66.4
   * - fs
     - 13.72
     - 2.54, 2.55, 2.53
     - 3.26
     - 1.23, 1.26, 1.21
     - -72.3, -62.4, -96.7
     - 6.51
     - 59.0
   * - ss_cold
     - 14.31
     - 2.18, 2.19, 2.17
     - 2.75
     - 1.19, 1.21, 1.17
     - -73.3, -62.6, -105.2
     - 5.47
     - 55.8

The least headroom lies on the replica's output device at every corner.
The neutralization sweep of Neutralization of the core block was made for
grounded-source stages, and the degenerated stage 2 has not been swept on
its own, so its ratio of 0.80 is taken over from the ``plain`` form. B5
and B6 hold at both Cn ends at every corner above. The lone-stage sweep
of the degenerated stage stays a pending row
(``study:neutralization_cdeg``).

6 Schematic sign-off of the chosen form
=======================================

``signoff run signoff/lna.toml`` at commit 35ab53e ran the signed-off
rows on cells/lna.spice of the ``cdeg`` form. It holds no Cn and no
allowance. B1, B3 to B6, B6_mc, HEAD, the reference's rows, DCB_NF,
DCB_MU, CM_MU and CM_KICK are met at every corner, and B2 and DCB_S21
miss at ss_hot with 13.20 dB. The figures at every corner, and those of
the study netlist with Cn, are in the lna and cgm_bias datasheet,
section 7.10. With Cn at its value S21 reads 12.72 dB at ss_hot, and with
the allowance as well 12.44 dB, so Cn costs 0.48 dB there and the
allowance 0.28 dB more. Since commit 0df0c38 the capacitor between the
stage-2 sources is written as two halves in anti-parallel (design review
D1), which moves S21 by 0.003 dB at most (lna and cgm_bias datasheet,
section 7.11).
