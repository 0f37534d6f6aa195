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

