====================================
Source impedance of the core block
====================================

1 Design
========

The inputs of ``lna`` are the stage-1 gates with their 5 kohm bias
resistors, and the block has no input match, so the 100 ohm source of the
sign-off benches lies far from the source of least noise and from that of
most gain. Both sources are given below for the block as a differential
two-port, with the noise figure and the available gain that a lossless
source network reaches at each of them, at their midpoint in the
reflection plane, and at 100 ohm.

The block is the study netlist (Neutralization of the core block,
section 1) of the ``cdeg`` form, which design.toml selects as the sizing
study chose it (Sizing study of the core block, section 5). This form is
the plain form with stage 2's sources apart, each on a 40 ohm rppd to vss
and joined by a 53.5 um ``cap_cmim`` (lna and cgm_bias datasheet,
section 1.2). Its neutralization capacitors are at design.toml's 43.81
and 37.75 fF, 0.80 of the finger-by-finger Cgd at tt, and its pairs are
finger by finger. Port 1 lies between ``inp`` and ``inn`` and port 2 between ``outp`` and
``outn``, both floating at 100 ohm, as on the S-parameter bench (lna and
cgm_bias datasheet, section 7.1). Every reflection coefficient below is
referred to 100 ohm differential, and every noise figure and Rn to 290 K.

Every figure of sections 3 and 4 comes from ``python -m
farpaircells.study.source_impedance --jobs 4 --plot
doc/figures/source_impedance.png --csv build/source_impedance.csv`` at
commit 35ab53e, on the design.toml of that commit. Its printed report is
kept in build/source_impedance.txt and its table in
build/source_impedance.csv.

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
     - 36.73
     - 0.720
     - 0.922
     - 107.7
     - 0.820, 6.59
     - 0.965, 8.30
     - 0.893, 7.51
   * - ss_hot
     - 42.79
     - 0.731
     - 1.107
     - 150.1
     - 0.840, 6.42
     - 0.969, 7.82
     - 0.905, 7.17
   * - ff_cold
     - 31.20
     - 0.711
     - 0.713
     - 71.0
     - 0.796, 6.81
     - 0.960, 8.95
     - 0.878, 7.98
   * - ss_hot_rlow
     - 52.92
     - 0.689
     - 1.143
     - 131.9
     - 0.815, 6.51
     - 0.967, 7.97
     - 0.891, 7.30
   * - ff_cold_rhigh
     - 26.08
     - 0.745
     - 0.698
     - 82.6
     - 0.826, 6.73
     - 0.962, 8.74
     - 0.894, 7.81
   * - sf
     - 38.04
     - 0.723
     - 0.917
     - 106.6
     - 0.819, 6.54
     - 0.966, 8.21
     - 0.892, 7.44
   * - fs
     - 34.70
     - 0.720
     - 0.922
     - 107.7
     - 0.820, 6.63
     - 0.965, 8.41
     - 0.892, 7.59
   * - ss_cold
     - 31.09
     - 0.749
     - 0.709
     - 85.3
     - 0.829, 6.54
     - 0.965, 8.23
     - 0.897, 7.45

K lies between 26.1 and 52.9 and \|Delta\| between 0.69 and 0.75 at
every corner, so the gain point is Gamma_MS at every corner and the
circle branch was not taken in this run.

The impedances of the three sources are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - Zopt (ohm)
     - Z at Gamma_MS (ohm)
     - Z at the midpoint (ohm)
   * - tt
     - 758.4 + j436.0
     - 316.9 + j1301.3
     - 756.6 + j870.0
   * - ss_hot
     - 814.9 + j521.0
     - 319.2 + j1390.8
     - 781.5 + j971.9
   * - ff_cold
     - 694.2 + j358.4
     - 311.2 + j1197.3
     - 718.5 + j766.0
   * - ss_hot_rlow
     - 749.6 + j411.4
     - 328.9 + j1355.7
     - 782.9 + j857.5
   * - ff_cold_rhigh
     - 762.5 + j464.4
     - 312.2 + j1229.1
     - 721.4 + j872.4
   * - sf
     - 759.1 + j431.1
     - 320.9 + j1315.5
     - 764.9 + j869.2
   * - fs
     - 755.7 + j437.5
     - 314.2 + j1283.5
     - 747.7 + j866.2
   * - ss_cold
     - 780.6 + j469.7
     - 326.7 + j1309.3
     - 759.7 + j900.7

NF and GA at the four sources are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - 100 ohm, NF / GA (dB)
     - Gamma_opt, NF / GA (dB)
     - Gamma_MS, NF / GA (dB)
     - midpoint, NF / GA (dB)
   * - tt
     - 3.252 / 17.52
     - 0.922 / 26.24
     - 2.190 / 29.21
     - 1.043 / 27.76
   * - ss_hot
     - 4.058 / 16.37
     - 1.107 / 25.62
     - 2.538 / 28.55
     - 1.246 / 27.12
   * - ff_cold
     - 2.403 / 18.77
     - 0.713 / 26.89
     - 1.751 / 29.87
     - 0.812 / 28.43
   * - ss_hot_rlow
     - 3.743 / 16.49
     - 1.143 / 25.17
     - 2.758 / 28.36
     - 1.294 / 26.77
   * - ff_cold_rhigh
     - 2.677 / 18.46
     - 0.698 / 27.13
     - 1.571 / 29.74
     - 0.786 / 28.52
   * - sf
     - 3.228 / 17.79
     - 0.917 / 26.50
     - 2.200 / 29.51
     - 1.039 / 28.04
   * - fs
     - 3.252 / 17.50
     - 0.922 / 26.19
     - 2.165 / 29.10
     - 1.043 / 27.69
   * - ss_cold
     - 2.742 / 18.62
     - 0.709 / 27.46
     - 1.655 / 30.24
     - 0.801 / 28.91

The 100 ohm source costs 1.7 to 3.0 dB of NF over NFmin. At Gamma_opt GA
lies 2.6 to 3.2 dB under the maximum available gain, and at Gamma_MS NF
lies 0.9 to 1.6 dB over NFmin. The midpoint keeps NF within 0.09 to
0.15 dB of NFmin and GA within 1.2 to 1.6 dB of the maximum. Against the
100 ohm source it lowers NF by 1.6 to 2.8 dB and raises GA by 9.7 to
10.8 dB. At the midpoint the greatest NF is 1.294 dB and the least GA
26.77 dB, both at ss_hot_rlow.

NF at 100 ohm agrees at every corner, to the printed 0.01 dB, with the NF
at 1 GHz that the sign-off bench gives with Cn on the study netlist of
the ``cdeg`` form (lna and cgm_bias datasheet, section 7.10).

All three sources lie at \|Gamma\| of 0.80 to 0.97, on the inductive side
of the chart near the open circuit, with 310 to 820 ohm of resistance and
up to 1.4 kohm of reactance. A network that presents them has a high
loaded Q, so its own loss and spread, which this study leaves out, decide
how much of the table a real source keeps. GA also assumes the output
conjugately matched, and the run does not give the transducer gain with
the block's own 100 ohm load.

4 Circles
=========

The figure below plots the noise circles at NFmin + 0.25, 0.5, 1, 2 and
4 dB (solid) and the available-gain circles at 0.5, 1, 3, 6 and 10 dB
under the maximum available gain (dashed) in the source plane, with the
four sources marked. The first panel holds the whole chart at tt, and
each of the others the region around the three sources at one corner.
The file is written by the study's ``--plot`` option, here by a repeat
of the run of section 1 after the plot's resolution was lowered to
60 dpi, whose printed report was the same to the last digit.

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
commit f7f1648. Every figure of this section is of the plain form at that
commit, before the sizing study, with its Cn of 21.18 and 26.93 fF, and
none of them is of the ``cdeg`` form of section 3. The noise runs drive
the block from a source of the point's impedance, a resistor and a
noiseless inductor, with a noiseless 100 ohm load, and F = inoise^2 /
(4 k T Rs) is referred to 290 K.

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

- The ncap form. design.toml holds no neutralization for it, and
  ``--form ncap --corners tt`` stops with "tt: design: no neutralization
  of the ncap form (KeyError('neutralization'))".
- The extracted block and the finger capacitors of the layout. Cn is an
  ideal capacitor of the study netlist.
- Frequencies other than 1 GHz. The sweep holds 0.9 to 1.1 GHz, and only
  its middle point is read.
- The source network itself, with its loss and spread.
- The comparison of section 5.2 on the ``cdeg`` form. The study itself
  has been repeated on the sizes that the sizing study chose, with the
  selected ``cdeg`` form, for sections 3 and 4.
