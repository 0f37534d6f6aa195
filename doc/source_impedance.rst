====================================
Source impedance of the core block
====================================

1 Design
========

The inputs of ``lna`` are the stage-1 gates with their 5 kohm bias
resistors, and the block has no input match. At 1 GHz \|S11\| reads 0.975
to 0.980, so the 100 ohm source of the sign-off benches lies far from the
source of least noise and from that of most gain. Both sources are given
below for the block as a differential two-port, with the noise figure and
the available gain that a lossless source network reaches at each of
them, at their midpoint in the reflection plane, and at 100 ohm.

The block is the study netlist of the plain form (Neutralization of the
core block, section 1), with both neutralization capacitors at the chosen
value of design.toml (21.18 and 26.93 fF) and its pairs finger by finger.
Port 1 lies between ``inp`` and ``inn`` and port 2 between ``outp`` and
``outn``, both floating at 100 ohm, as on the S-parameter bench (lna and
cgm_bias datasheet, section 7.1). Every reflection coefficient below is
referred to 100 ohm differential, and every noise figure and Rn to 290 K.

Every figure of sections 3 and 4 comes from ``python -m
farpaircells.study.source_impedance --jobs 4 --plot
doc/figures/source_impedance.png --csv build/source_impedance.csv`` at
commit f7f1648, with the work tree's uncommitted study code, on the
design.toml of that commit. Its printed report is kept in
build/source_impedance.txt. The eight corners ran in 3.9 s.

2 Method
========

2.1 Runs
--------

Each corner is one ngspice run with one thread in its own folder under
build/source_impedance/, on the corner's model sections, temperature and
supply. The deck is that of the S-parameter bench with a short sweep,
``sp lin 5 0.9g 1.1g 1``, whose middle point is 1 GHz. It writes the
two-port with ``wrs2p`` and NF, NFmin, Rn and SOpt with ``wrdata``, and
every figure is taken at 1 GHz. The study takes design.toml from
``--design PATH``, so that it can be repeated on the sizes that the
sizing study writes. A missing or garbled file, a frequency that the two
files do not share, Rn that is not positive, \|SOpt\| of 1 or more and NF
under NFmin each stop the study with an error.

2.2 Noise parameters
--------------------

ngspice gives SOpt as (Zopt - Z0) / (Zopt + Z0), Z0 being the 100 ohm of
port 1, and Rn in ohm. Its NF, NFmin and Rn are referred to the circuit
temperature T, and NF at the port is Fmin + (Rn / G0) \|Y0 - Yopt\|^2
with Y0 = G0 = 1 / Z0. Referred to 290 K, F - 1 and Rn both scale by
T / 290, and Gamma_opt does not move. The study gives these noise
parameters to a scikit-rf Network of the two-port with
``Network.set_noise_a``, so NF at any source comes from ``Network.nf``.

2.3 Gain point
--------------

The available gain of a source Gs is worked out from the S-parameters as
follows.

::

    GA   = |S21|^2 (1 - |Gs|^2) / (|1 - S11 Gs|^2 (1 - |Gout|^2))
    Gout = S22 + S12 S21 Gs / (1 - S11 Gs)

Where K > 1 and \|Delta\| < 1, the gain point is Gamma_MS of the
simultaneous conjugate match (Pozar, Microwave Engineering, section 12.2),
and GA there is the maximum available gain. Elsewhere it is the centre of
the highest available-gain circle whose centre is a usable source. A
usable centre lies inside the chart on the circle's high-gain side, keeps
\|Gout\| under 1, and keeps \|Gin\| under 1 with the output conjugately
matched. The levels are scanned in 0.1 dB steps from \|S21/S12\| down
over 20 dB, and the report names the circle and its level. The midpoint
is (Gamma_opt + Gamma_gain) / 2.

2.4 Circles
-----------

The noise circle of a noise figure F follows Pozar, section 12.3, and the
available-gain circle of a gain GA follows Pozar, section 12.2, with the
roles of the ports swapped.

::

    N      = (F - Fmin) |1 + Gopt|^2 / (4 Rn / Z0)
    centre = Gopt / (N + 1)
    radius = sqrt(N (N + 1 - |Gopt|^2)) / (N + 1)

    ga     = GA / |S21|^2,  C1 = S11 - Delta S22*
    centre = ga C1* / (1 + ga (|S11|^2 - |Delta|^2))
    radius = sqrt(1 - 2 K |S12 S21| ga + |S12 S21|^2 ga^2)
             / |1 + ga (|S11|^2 - |Delta|^2)|

3 Figures at every corner
=========================

The table below gives the stability figures, the noise parameters and
the three sources at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - K
     - \|Delta\|
     - NFmin (dB)
     - Rn (ohm)
     - Gamma_opt (mag, deg)
     - Gamma_MS (mag, deg)
     - midpoint (mag, deg)
   * - tt
     - 244.3
     - 0.441
     - 1.288
     - 213.7
     - 0.868, 3.29
     - 0.977, 3.87
     - 0.923, 3.59
   * - ss_hot
     - 258.4
     - 0.477
     - 1.538
     - 298.5
     - 0.883, 3.22
     - 0.979, 3.72
     - 0.931, 3.48
   * - ff_cold
     - 238.3
     - 0.404
     - 1.006
     - 141.3
     - 0.850, 3.38
     - 0.975, 4.05
     - 0.913, 3.73
   * - ss_hot_rlow
     - 369.4
     - 0.405
     - 1.589
     - 262.7
     - 0.864, 3.25
     - 0.976, 3.75
     - 0.920, 3.52
   * - ff_cold_rhigh
     - 171.0
     - 0.476
     - 0.981
     - 163.4
     - 0.873, 3.35
     - 0.978, 4.01
     - 0.925, 3.70
   * - sf
     - 256.6
     - 0.443
     - 1.285
     - 212.6
     - 0.868, 3.27
     - 0.977, 3.83
     - 0.923, 3.57
   * - fs
     - 231.7
     - 0.441
     - 1.287
     - 213.4
     - 0.868, 3.31
     - 0.977, 3.90
     - 0.923, 3.62
   * - ss_cold
     - 202.9
     - 0.480
     - 1.007
     - 172.3
     - 0.876, 3.28
     - 0.979, 3.86
     - 0.927, 3.58

K lies above 170 and \|Delta\| under 0.49 at every corner, because S12
reads -91.4 to -95.3 dB with Cn at the chosen value, so the gain point is
Gamma_MS at every corner and the circle branch was not taken in this run.
With S12 this small Gamma_MS lies within 6e-5 of S11*.

The impedances of the three sources are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - Zopt (ohm)
     - Z at Gamma_MS (ohm)
     - Z at the midpoint (ohm)
   * - tt
     - 1218 + j493
     - 903 + j2657
     - 1548 + j1206
   * - ss_hot
     - 1340 + j606
     - 894 + j2795
     - 1627 + j1390
   * - ff_cold
     - 1093 + j396
     - 905 + j2506
     - 1452 + j1033
   * - ss_hot_rlow
     - 1193 + j461
     - 997 + j2684
     - 1558 + j1145
   * - ff_cold_rhigh
     - 1241 + j531
     - 817 + j2601
     - 1525 + j1268
   * - sf
     - 1217 + j488
     - 915 + j2678
     - 1556 + j1202
   * - fs
     - 1215 + j494
     - 890 + j2635
     - 1538 + j1207
   * - ss_cold
     - 1272 + j546
     - 864 + j2693
     - 1571 + j1297

NF and GA at the four sources are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - 100 ohm, NF / GA (dB)
     - Gamma_opt, NF / GA (dB)
     - Gamma_MS, NF / GA (dB)
     - midpoint, NF / GA (dB)
   * - tt
     - 5.042 / 11.52
     - 1.288 / 21.81
     - 3.014 / 25.01
     - 1.445 / 23.39
   * - ss_hot
     - 6.079 / 10.45
     - 1.538 / 21.26
     - 3.415 / 24.36
     - 1.715 / 22.80
   * - ff_cold
     - 3.901 / 12.48
     - 1.006 / 22.23
     - 2.501 / 25.52
     - 1.137 / 23.85
   * - ss_hot_rlow
     - 5.684 / 10.63
     - 1.589 / 20.76
     - 3.511 / 23.87
     - 1.772 / 22.31
   * - ff_cold_rhigh
     - 4.271 / 12.17
     - 0.981 / 22.62
     - 2.415 / 25.84
     - 1.106 / 24.21
   * - sf
     - 5.026 / 11.61
     - 1.285 / 21.90
     - 3.018 / 25.11
     - 1.442 / 23.48
   * - fs
     - 5.038 / 11.50
     - 1.287 / 21.79
     - 3.006 / 24.98
     - 1.444 / 23.37
   * - ss_cold
     - 4.417 / 11.63
     - 1.007 / 22.18
     - 2.450 / 25.38
     - 1.134 / 23.76

The 100 ohm source costs 2.9 to 4.5 dB of NF over NFmin. At Gamma_opt GA
lies 3.1 to 3.3 dB under the maximum available gain, and at Gamma_MS NF
lies 1.4 to 1.9 dB over NFmin. The midpoint keeps NF within 0.13 to
0.18 dB of NFmin and GA within 1.56 to 1.67 dB of the maximum. Against
the 100 ohm source it lowers NF by 2.8 to 4.4 dB and raises GA by 11.4 to
12.4 dB. At the midpoint the greatest NF is 1.772 dB and the least GA
22.31 dB, both at ss_hot_rlow.

NF at 100 ohm agrees at every corner, to the printed 0.01 dB, with the NF
that the sign-off bench gives on the same study netlist (Neutralization
of the core block, section 4).

All three sources lie at \|Gamma\| of 0.85 to 0.98, near the open
circuit, with 820 to 1630 ohm of resistance and up to 2.8 kohm of
reactance. A network that presents them has a high loaded Q, so its own
loss and spread, which this study leaves out, decide how much of the
table a real source keeps. GA also assumes the output conjugately
matched. With the block's 100 ohm load \|Gout\| reads 0.45 at tt at all
four sources, so the transducer gain lies 0.98 to 0.99 dB under GA there
(from the run of section 5.2).

4 Circles
=========

The figure below plots the noise circles at NFmin + 0.25, 0.5, 1, 2 and
4 dB (solid) and the available-gain circles at 0.5, 1, 3, 6 and 10 dB
under the maximum available gain (dashed) in the source plane, with the
four sources marked. The first panel holds the whole chart at tt, and
each of the others the region around the three sources at one corner.
The file is written by the study's ``--plot`` option.

.. image:: figures/source_impedance.png
   :width: 100%

5 Checks
========

5.1 Circles against a hand calculation
--------------------------------------

tests/test_source_impedance.py states a hand calculation, with its
working, of one noise circle, one available-gain circle and Gamma_MS of a
small two-port, and compares the study's code with it. The two-port has
S11 = j0.5, S12 = 0.1, S21 = 2 and S22 = 0.5 (K = 1.50625, \|Delta\| =
0.320), and the noise parameters Fmin = 1.25, Gamma_opt = 0.3 + j0.4 and
Rn = 25 ohm at Z0 = 100 ohm. The hand figures and those of the code are
given below.

.. list-table::
   :header-rows: 1

   * - figure
     - hand calculation
     - code
   * - noise circle at F = 1.5, centre
     - 0.205128 + j0.273504
     - 0.2051282 + j0.2735043
   * - noise circle at F = 1.5, radius
     - 0.512036
     - 0.5120364
   * - available-gain circle at GA = 4, centre
     - 0.087146 - j0.326797
     - 0.0871460 - j0.3267974
   * - available-gain circle at GA = 4, radius
     - 0.576416
     - 0.5764164
   * - Gamma_MS
     - 0.148361 - j0.556354
     - 0.1483611 - j0.5563542
   * - maximum available gain
     - 7.59689
     - 7.59689

The test holds each part to 2e-6. It also checks that twelve points on
each circle give F = 1.5 through scikit-rf's ``nf`` and GA = 4 through
the GA formula, both to 1e-9. Six faults were planted in a copy of the
code one at a time for a trial run of the file, and each failed it: 2 Rn
in place of 4 Rn in N, C1 in place of C1* in the gain circle's centre and
in Gamma_MS, the sign of the S12 S21 term in Gout, Rn left unscaled to
290 K, and SOpt conjugated.

The branch for K < 1 is tested on the same two-port with S12 = 0.3
(K = 0.769), where the gain point must be the centre of a circle whose
next level up has no usable centre. The branch for K > 1 with
\|Delta\| > 1 is tested on S11 = S22 = 0 with S12 S21 = 2.

5.2 Against ngspice at tt
-------------------------

The figures of the study were compared with ngspice's own at tt, in the
same test file, and in a run of the test's decks made for this table at
commit f7f1648. The noise runs drive the block from a source of the
point's impedance, a resistor and a noiseless inductor, with a noiseless
100 ohm load, and F = inoise^2 / (4 k T Rs) is referred to 290 K.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - study
     - ngspice or scikit-rf
     - held to
   * - NF at 100 ohm
     - NF of the ``sp`` run, referred to 290 K
     - 5.041875 dB
     - 5.041875 dB
     - 1e-5 dB
   * - NFmin
     - NFmin of the ``sp`` run, referred to 290 K
     - 1.288057 dB
     - 1.288057 dB
     - 1e-6 dB
   * - GA at Gamma_MS
     - ``Network.max_gain`` of scikit-rf
     - 25.008749 dB
     - 25.008749 dB
     - 1e-6 dB
   * - NF at Gamma_MS
     - ``.noise`` run from 903 + j2657 ohm
     - 3.01380 dB
     - 3.01380 dB
     - 0.002 dB
   * - NF at the midpoint
     - ``.noise`` run from 1548 + j1206 ohm
     - 1.44495 dB
     - 1.44494 dB
     - 0.002 dB

The noise runs confirm the conventions of section 2.2. With Rn left at
the circuit temperature, or with SOpt conjugated, both noise runs fail
the test, as a trial run of the file showed.

6 Not run
=========

The study leaves the following out:

- The ncap form. design.toml holds no neutralization for it, and the
  study stops with "design: no neutralization of the ncap form".
- The extracted block and the finger capacitors of the layout. Cn is an
  ideal capacitor of the study netlist.
- Frequencies other than 1 GHz. The sweep holds 0.9 to 1.1 GHz, and only
  its middle point is read.
- The source network itself, with its loss and spread.
- The sizes that the sizing study will choose. The study is repeated on
  them with ``--design``.
