=====================================
Neutralization of the core block
=====================================

1 Design
========

Each stage of ``lna`` carries two cross-coupled capacitors Cn, from
drain+ to gate- and from drain- to gate+. In differential mode they feed
back a current opposite to that of the device's own Cgd, so that the
feedback capacitance of the stage is Cgd - Cn. In the layout they are
``neutcap`` finger capacitors. In the studies below they are ideal
capacitors in study netlists, which ``python -m farpaircells.blocks.lna
--study FOLDER [--scale X]`` writes into build/ only. A study netlist
holds the block of design.toml with Cn of both stages at X times the
chosen value, and its pairs finger by finger: every finger is a device of
its own with ``ng=1 pre_layout=0``, as the extraction writes it. The
model gives each lone finger its own outer fringe, so the device's Cgd is
about 18 % higher in this form than as one device with ``ng`` set
(design review N2), and the ratio Cn/Cgd is taken against this form.

The chosen capacitors, which design.toml holds under
``[plain.neutralization]``, are given below beside the operating-point
Cgd (cgd + cgdol) of each stage's + device at tt.

.. list-table::
   :header-rows: 1

   * - stage
     - Cgd, finger by finger (fF)
     - Cgd, single device (fF)
     - Cn/Cgd
     - Cn (fF)
   * - 1 (56 um, 28 fingers)
     - 26.48
     - 22.50
     - 0.80
     - 21.18
   * - 2 (72 um, 24 fingers)
     - 33.66
     - 28.42
     - 0.80
     - 26.93

Every figure of sections 2 and 3 comes from ``python -m
farpaircells.study.neutralization --jobs 8 --plot
doc/figures/neutralization.png`` at commit 6be6a0d, and every figure of
sections 4 to 6 from ``signoff sim signoff/lna.toml sp ports kick
--schematic -D cells=build/study/cn_X`` at commit 3e6b905, on the study
netlists with Cn at 0.8, 1.0, 1.2 and 2.0 times the chosen value.
Sections 1 to 6 treat the ``plain`` form. Section 7 treats the ``cdeg``
form, which design.toml now selects, and names its own run.

2 Stage sweep
=============

2.1 Method
----------

Each stage is a differential two-port on its own: the pair, its rppd
loads to vdd, its rppd gate bias from ``ibn``, and the gate-bias replica,
fed by ``cgm_bias`` at the corner's supply. Port 1 lies between the gates
and port 2 between the drains, both floating at 100 ohm, so the stage
keeps the operating point that it has in the block. Cn of both
capacitors is stepped from 0 to 2 Cgd in steps of 0.05 Cgd, each step
also at 1.2 and 2 times its value, with Cgd the finger-by-finger value at
tt for every corner, because a metal capacitor does not follow the MOS
corner. Each step is an S-parameter run with noise from 10 MHz to
20.4 GHz at 50 points a decade, 1 GHz being one of the points. K and
Gmax come from scikit-rf (``Network.stability`` and ``max_gain``, which
is the maximum available gain where K > 1 and the maximum stable gain
\|S21/S12\| elsewhere). mu is rf.mu of the project. K and mu are the
least over 10 MHz to 20 GHz, and Gmax, NFmin (at 290 K) and S12 are taken
at 1 GHz.

The ratio is chosen as the plan states it: among the steps whose Cn at
+20 % keeps mu above 1 at every corner, the one with the largest Gmax at
1 GHz at its worst corner. A tie goes to the smaller ratio.

2.2 Operating-point Cgd
-----------------------

The table below gives Cgd of each stage's + device at every corner,
finger by finger and as the schematic's single device, with
-2 Im(Y12)/w of the stage two-port at 1 GHz with Cn at 0. The last agrees
with the finger-by-finger sum to 0.001 fF, so the stage two-port sees no
other drain-to-gate coupling.

.. list-table::
   :header-rows: 1

   * - corner
     - stage 1 fingers (fF)
     - stage 1 single (fF)
     - stage 1 Y12 (fF)
     - stage 2 fingers (fF)
     - stage 2 single (fF)
     - stage 2 Y12 (fF)
   * - tt
     - 26.477
     - 22.495
     - 26.477
     - 33.662
     - 28.423
     - 33.661
   * - ss_hot
     - 26.026
     - 21.845
     - 26.026
     - 33.150
     - 27.686
     - 33.150
   * - ff_cold
     - 26.935
     - 23.154
     - 26.935
     - 34.163
     - 29.146
     - 34.163
   * - ss_hot_rlow
     - 26.130
     - 21.996
     - 26.130
     - 33.264
     - 27.853
     - 33.264
   * - ff_cold_rhigh
     - 26.810
     - 22.973
     - 26.810
     - 34.025
     - 28.945
     - 34.025
   * - sf
     - 26.287
     - 22.221
     - 26.287
     - 33.444
     - 28.109
     - 33.444
   * - fs
     - 26.645
     - 22.736
     - 26.645
     - 33.854
     - 28.700
     - 33.854
   * - ss_cold
     - 26.325
     - 22.275
     - 26.325
     - 33.546
     - 28.256
     - 33.546

2.3 Sweep
---------

The figure below plots the least K and Gmax at 1 GHz of both stages
against Cn/Cgd at every corner, tt in black, with the chosen ratio dotted.
The file is written by the study's ``--plot`` option.

.. image:: figures/neutralization.png
   :width: 100%

The tables below give the worst corner at a selection of the steps.

.. list-table:: Stage 1
   :header-rows: 1

   * - Cn/Cgd
     - least mu (corner)
     - least K
     - least Gmax at 1 GHz (dB)
     - S12 at 1 GHz, worst (dB)
   * - 0
     - 0.318 (ff_cold_rhigh)
     - 0.225
     - 18.24
     - -36.97
   * - 0.50
     - 0.449 (ff_cold_rhigh)
     - 0.282
     - 16.52
     - -42.89
   * - 0.80
     - 0.711 (ff_cold_rhigh)
     - 0.485
     - 16.23
     - -50.53
   * - 0.90
     - 0.929 (ff_cold_rhigh)
     - 0.820
     - 16.20
     - -55.97
   * - 0.95
     - 1.103 (ff_cold_rhigh)
     - 1.391
     - 16.19
     - -60.80
   * - 1.00
     - 1.311 (ss_hot)
     - 3.952
     - 16.19
     - -72.47
   * - 1.05
     - 1.084 (ss_hot)
     - 1.268
     - 16.20
     - -60.58
   * - 1.20
     - 0.535 (ss_hot)
     - 0.413
     - 16.25
     - -50.37
   * - 1.60
     - 0.075 (ff_cold)
     - 0.208
     - 16.78
     - -41.30
   * - 2.00
     - -0.015 (ff_cold)
     - 0.187
     - 18.09
     - -36.96

.. list-table:: Stage 2
   :header-rows: 1

   * - Cn/Cgd
     - least mu (corner)
     - least K
     - least Gmax at 1 GHz (dB)
     - S12 at 1 GHz, worst (dB)
   * - 0
     - 0.230 (ff_cold_rhigh)
     - 0.181
     - 18.68
     - -35.98
   * - 0.50
     - 0.347 (ff_cold_rhigh)
     - 0.248
     - 21.58
     - -41.91
   * - 0.80
     - 0.603 (ff_cold_rhigh)
     - 0.451
     - 19.46
     - -49.59
   * - 0.90
     - 0.872 (ff_cold_rhigh)
     - 0.779
     - 19.33
     - -55.18
   * - 0.95
     - 1.148 (ff_cold_rhigh)
     - 1.349
     - 19.30
     - -60.27
   * - 1.00
     - 1.591 (ff_cold_rhigh)
     - 3.970
     - 19.30
     - -72.43
   * - 1.05
     - 1.143 (ss_hot)
     - 1.217
     - 19.31
     - -59.80
   * - 1.20
     - 0.265 (ss_hot)
     - 0.386
     - 19.51
     - -49.43
   * - 1.60
     - -0.082 (sf)
     - 0.186
     - 20.73
     - -40.30
   * - 2.00
     - -0.135 (ff_cold)
     - 0.155
     - 18.55
     - -35.95

A stage on its own is unconditionally stable only between about 0.92 and
1.07 Cgd. Outside that window the drain-to-gate feedback, too little or
too much, leaves a passive termination that oscillates, and at 0 and
2 Cgd mu falls to 0.32 and below 0. The window is narrower than the
+-20 % tolerance of Cn, so no ratio keeps the lone stage's mu above 1 at
both ends of it. Near full neutralization Gmax is the maximum available
gain, and it changes by less than 0.1 dB (stage 1) and 0.2 dB (stage 2)
from 0.8 to 1.05 Cgd. Where K < 1 the figure is the maximum stable gain,
which rises as the feedback grows, so Gmax alone would not pick a ratio
near 1. NFmin at 1 GHz does not move with Cn at any corner to the printed
0.001 dB (1.491 dB worst in stage 1, 0.962 dB in stage 2).

2.4 Choice
----------

The rule picks 0.80 for both stages. Its +20 % point, 0.96 Cgd, keeps
the least mu at 1.144 (stage 1) and 1.221 (stage 2), both at
ff_cold_rhigh. A step of 0.85 also holds there (least mu 1.224 and 1.443 at
1.02 Cgd) but gives 0.02 dB less Gmax in stage 1 and 0.08 dB less in
stage 2, and 0.75 puts its +20 % point at 0.90, where mu reads
0.929 and 0.872. At the chosen 0.80 and at its -20 % point (0.64) the
lone stages are not unconditionally stable (least mu 0.711 and about 0.53
in stage 1), which the rule of the plan does not ask. The block is judged
on its own terminations, and section 4 holds B5 at both ends.

At twice the chosen Cn (1.60 Cgd) the lone stages fall to a least mu of
0.075 (stage 1, ff_cold) and -0.082 (stage 2, sf), and mu is under 1 at
every corner in both stages. This is the case that the doubled-capacitor
fault must meet on the block, and section 5 shows it there.

3 Checks against a second calculation
=====================================

Each kind of figure of the sweep was compared once with a second
calculation, in tests/test_neutralization.py on stage 1 at tt, and for
both stages in a run made for this table with the same decks. The
numbers are those of that run, with Cn at the chosen value.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - stage 1
     - stage 2
   * - Cgd, finger by finger
     - -2 Im(Y12)/w of the two-port at Cn = 0
     - 26.47706 against 26.47704 fF
     - 33.66152 against 33.66149 fF
   * - Gmax at 1 GHz
     - \|S21/S12\| (K - sqrt(K^2 - 1)) worked out from the S-parameters
     - 16.9714 dB, equal to 1e-12 dB
     - 20.2767 dB, equal to 1e-12 dB
   * - NFmin at 1 GHz, 290 K
     - a ``.noise`` run from a source at Zopt (1176 + j441 and
       1218 + j747 ohm), noiseless reactance, referred to 290 K
     - 1.21522 against 1.21522 dB
     - 0.77443 against 0.77443 dB

The test holds the three within 0.1 %, 1e-6 dB and 0.02 dB.

4 Cn tolerance on the block
===========================

The table below gives B3, B5 and B6 of the block with Cn at 0.8, 1.0 and
1.2 times the chosen value at every corner, from the sp bench on the
study netlists. All three rows hold at both ends at every corner. The
least mu lies at the sweep's 20 GHz end in every run.

.. list-table::
   :header-rows: 1

   * - corner
     - B3 at 0.8 / 1.0 / 1.2 Cn (GHz)
     - B5 at 0.8 / 1.0 / 1.2 Cn
     - B6 at 0.8 / 1.0 / 1.2 Cn (dB)
   * - tt
     - 3.498 / 3.442 / 3.388
     - 1.897 / 1.836 / 1.767
     - -71.9 / -82.1 / -110.1
   * - ss_hot
     - 3.240 / 3.176 / 3.114
     - 1.782 / 1.730 / 1.669
     - -71.8 / -82.7 / -118.2
   * - ff_cold
     - 3.740 / 3.695 / 3.651
     - 2.030 / 1.958 / 1.878
     - -72.1 / -81.7 / -105.2
   * - ss_hot_rlow
     - 3.814 / 3.752 / 3.692
     - 1.990 / 1.923 / 1.846
     - -73.3 / -84.0 / -117.4
   * - ff_cold_rhigh
     - 3.181 / 3.129 / 3.079
     - 1.811 / 1.755 / 1.693
     - -70.6 / -80.4 / -104.9
   * - sf
     - 3.485 / 3.429 / 3.375
     - 1.888 / 1.827 / 1.758
     - -72.2 / -82.7 / -113.3
   * - fs
     - 3.494 / 3.439 / 3.385
     - 1.903 / 1.841 / 1.772
     - -71.6 / -81.6 / -107.7
   * - ss_cold
     - 3.121 / 3.066 / 3.012
     - 1.780 / 1.727 / 1.667
     - -71.1 / -81.5 / -111.3

The same runs give S21 at 1 GHz and NF with Cn in the netlist, which the
schematic tables of the lna datasheet leave out, because cells/lna.spice
holds no Cn (design review R23). They are given below for the chosen Cn.
Against the schematic, the fingers and Cn cost 0.16 to 0.25 dB of S21 and
0.61 to 0.86 GHz of band, and leave NF within 0.04 dB.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 at 1 GHz (dB)
     - B3 (GHz)
     - NF at 1 GHz (dB)
   * - tt
     - 10.53
     - 3.442
     - 5.04
   * - ss_hot
     - 9.27
     - 3.176
     - 6.08
   * - ff_cold
     - 11.66
     - 3.695
     - 3.90
   * - ss_hot_rlow
     - 9.81
     - 3.752
     - 5.68
   * - ff_cold_rhigh
     - 11.00
     - 3.129
     - 4.27
   * - sf
     - 10.61
     - 3.429
     - 5.03
   * - fs
     - 10.52
     - 3.439
     - 5.04
   * - ss_cold
     - 10.44
     - 3.066
     - 4.42

A bench with project rows repeats the tolerance on the extracted block
once the layout exists, with the finger capacitors drawn at both ends.
Until then the item stands in signoff/pending (``review:neutcap_spread``).

5 Doubled Cn on the block
=========================

With both capacitors of each stage at twice the chosen value
(1.6 Cgd), B5 fails at every corner. The least mu reads -1.862 at
ss_hot_rlow, -1.751 at tt and -1.655 at ss_cold, the best corner, all
between 4.57 and 5.13 GHz. S12 at 2 GHz rises to -62 to -65 dB, so B6
still holds. The planted fault of the layout (pending row
``fault:neutcap_doubled``) therefore has a corner to fail at, and the
design was not changed for it.

6 Common mode with Cn
=====================

In common mode the capacitors add to Cgd, and both stages have grounded
sources, so the block has its full gain in common mode: 8.7 to 11.0 dB
from the input pair's mean to the output pair's mean with Cn at +20 %.
The ports bench gives the least mu of the common-mode two-port with the
differential mode terminated, and the kick bench the ring-down of a
10 mV, 100 ps kick through centre taps of 0.5 to 20 nH (lna datasheet,
section 8). With Cn at 1.2 times the chosen value both hold at every
corner, as the table below gives. The ring-down figure is the time after
the kick until the mean of a pin pair stays within 1 % of its first swing
of its settled level, at the worst of the six centre taps and both pairs.

.. list-table::
   :header-rows: 1

   * - corner
     - common-mode mu, least
     - late over early swing
     - ring-down (ns)
     - worst tap (nH)
   * - tt
     - 1.959
     - 0.00061
     - 1.39
     - 20
   * - ss_hot
     - 1.830
     - 0.00066
     - 1.35
     - 20
   * - ff_cold
     - 2.111
     - 0.00051
     - 3.30
     - 0.5
   * - ss_hot_rlow
     - 2.029
     - 0.00059
     - 1.84
     - 20
   * - ff_cold_rhigh
     - 1.893
     - 0.00063
     - 1.70
     - 0.5
   * - sf
     - 1.950
     - 0.00061
     - 1.39
     - 20
   * - fs
     - 1.965
     - 0.00061
     - 1.39
     - 20
   * - ss_cold
     - 1.832
     - 0.00068
     - 1.39
     - 20

At twice the chosen Cn the common-mode mu still reads 1.727 at worst
(ss_hot) and the kick settles within 3.5 ns, so the common mode does not
fail where the differential mode does. With no tail there is no
capacitive source node to give a negative common-mode input resistance,
and the grounded-source topology of both stages stands. The late swing of about 6e-4 of
the first one is the slow recovery of the 10 nF blocks, not ringing.

7 Cn cliff of the chosen form
=============================

7.1 Method
----------

Past the upper end of its tolerance Cn does not wear the block's
stability down gently, so the design keeps a margin to the ratio at
which it fails. ``python -m farpaircells.study.cliff`` steps Cn/Cgd on
the study netlist of the ``cdeg`` form in three cases: stage 1 alone,
stage 2 alone, and both stages together, the stage that is not stepped
staying at the chosen 0.80. Cgd is design.toml's, the chosen Cn over
the chosen ratio: 54.76 fF (stage 1) and 47.19 fF (stage 2), finger by
finger at tt. The block lies between 100 ohm differential ports as on
the sp bench, and the least mu is taken over that bench's grid of 100
points a decade from 10 MHz and at 20 GHz itself. The steps are those of
the stage sweep, 0 to 2 Cgd by 0.05, and between the two steps that hold
the first fall the ratio is stepped again by 0.01 Cgd. The figure is the
first ratio whose least mu is 1 or under, which fails B5. The design keeps
it above 1.3 times the chosen ratio, 1.04 Cgd, at every corner.

Every figure of this section comes from ``python -m
farpaircells.study.cliff --jobs 8`` at commit 69715bb, which takes about
3 minutes on 8 cores, unless a paragraph names another run.

7.2 Result
----------

The table below gives, at each corner, the first ratio at which the least
mu falls to 1 or under, with the least mu there and its frequency.

.. list-table::
   :header-rows: 1

   * - corner
     - stage 1 alone
     - stage 2 alone
     - both stages
   * - tt
     - 1.08 (-1.00 at 5.25 GHz)
     - past 2.00
     - 1.08 (-1.26 at 5.62 GHz)
   * - ss_hot
     - 1.06 (-1.03 at 4.90 GHz)
     - past 2.00
     - 1.06 (-1.25 at 5.25 GHz)
   * - ff_cold
     - 1.10 (-0.75 at 5.50 GHz)
     - past 2.00
     - 1.10 (-1.21 at 5.75 GHz)
   * - ss_hot_rlow
     - 1.07 (-0.95 at 5.75 GHz)
     - past 2.00
     - 1.07 (-1.28 at 6.03 GHz)
   * - ff_cold_rhigh
     - 1.09 (-0.82 at 4.79 GHz)
     - past 2.00
     - 1.09 (-1.19 at 5.01 GHz)
   * - sf
     - 1.07 (-1.00 at 5.25 GHz)
     - past 2.00
     - 1.07 (-1.25 at 5.62 GHz)
   * - fs
     - 1.08 (0.69 at 5.25 GHz)
     - past 2.00
     - 1.08 (0.91 at 5.37 GHz)
   * - ss_cold
     - 1.06 (-0.59 at 4.79 GHz)
     - past 2.00
     - 1.06 (-1.09 at 4.90 GHz)

Stage 1 sets the cliff. Stepped alone or with stage 2 it first falls at
the same ratio at every corner, lowest at 1.06 Cgd at ss_hot and ss_cold,
which is 1.325 times the chosen Cn. The last ratio that holds at every
corner is 1.05 Cgd, 1.3125 times the chosen Cn, so the rule holds by
0.0125 of the chosen Cn and the ratio of 0.80 stands in both stages.
Stage 2 alone never falls in the range. Its least mu sinks slowly, from
1.257 at no Cn to 1.024 at 2 Cgd, both at ss_cold.

The table below gives the least mu over the eight corners at a few steps
and the corner where it lies.

.. list-table::
   :header-rows: 1

   * - Cn/Cgd
     - stage 1 alone
     - stage 2 alone
     - both stages
   * - 0
     - 1.183 (ss_cold)
     - 1.257 (ss_cold)
     - 1.257 (ss_cold)
   * - 0.80
     - 1.193 (ss_cold)
     - 1.193 (ss_cold)
     - 1.193 (ss_cold)
   * - 1.00
     - 1.207 (ss_cold)
     - 1.161 (ss_cold)
     - 1.161 (ss_cold)
   * - 1.05
     - 1.163 (ss_hot)
     - 1.151 (ss_cold)
     - 1.086 (ss_hot)
   * - 1.10
     - -1.318 (ss_hot_rlow)
     - 1.141 (ss_cold)
     - -1.343 (ss_hot_rlow)
   * - 2.00
     - -1.419 (ss_hot_rlow)
     - 1.024 (ss_cold)
     - -1.149 (ss_hot_rlow)

Under the cliff the least mu lies at 20 GHz, or at 10 MHz where stage 2
is stepped to 0.55 Cgd or less, and moves little with Cn. Only at the
last ratio before the fall, at tt, ss_hot, ss_hot_rlow and sf, does it
lie near 5 GHz. Within the next 0.01 Cgd it drops at every corner from
1.08 or more to 0.91 or less, mostly to under 0 (at ss_hot with both
stages from 1.086 to -1.251), between 4.8 and 6.0 GHz. A least mu under
0 means that \|S11\| exceeds 1 with the output in 100 ohm, so the input
shows a negative resistance there. The margin is therefore a step and
not a slope, and the least mu at 1.3 times the chosen Cn, 1.150 at
worst, does not show how close the step lies.

7.3 Checks against a second simulation
--------------------------------------

The fall was simulated a second time with the sp bench of the sign-off
(``signoff sim signoff/lna.toml sp --schematic -D cells=build/study/NAME``
on study netlists written with ``--scale`` 1.3, 1.3125 and 1.325 at
69715bb), which takes B5 from its own grid and named frequencies. Its
least mu over the corners is 1.150 at ss_cold at 1.3 times the chosen Cn
(1.04 Cgd), 1.086 at ss_hot at 1.3125 times (1.05 Cgd), and -1.251 at
ss_hot and -1.087 at ss_cold at 1.325 times (1.06 Cgd), where every other
corner holds. These are the study's figures.

A narrow dip between grid points would move the fall to a lower ratio.
In a run made for this section, the study's deck at 3,001 points from 4
to 7 GHz (1 MHz apart) gave at 1.04 Cgd a least mu of 1.248 (ss_hot),
1.226 (ss_cold) and 1.299 (tt), each at 7 GHz with no dip, at 1.05 Cgd
1.086 at 5.155 GHz (ss_hot), and at 1.06 Cgd -1.251 (ss_hot) and -1.087
(ss_cold), so the grid finds the same fall.

The figures are those of the study netlist, without the extraction
allowance. The extracted block at both ends of the Cn tolerance comes
with its layouts (pending row ``review:neutcap_spread``).
