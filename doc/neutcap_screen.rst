=================================================
Geometry screen of the neutralization capacitor
=================================================

1 Design
========

The neutralization capacitor is two mirror-image finger combs, ``dp`` to
``gn`` and ``dn`` to ``gp``, each drawn on both metals of a pair
(primitives datasheet, section 3.1). Its area in the core block is set by
the capacitance per drawn area of its geometry. This screen measures that
figure over four factors of the geometry at three levels each, in the
nine runs of the standard L9(3^4) orthogonal array. The method is
Taguchi's, as "A Study on Design of Inductor with PGS for Improvement in
Noise Figure of LNA" (in Korean), section II.2.1, applies it to a
patterned ground shield. Every pair of levels of two factors
meets in exactly one run, so the mean of the score over the three runs at
one level of a factor is balanced over the levels of the other three.

Every figure below comes from ``make screen`` at commit 2e4d158, which
runs ``signoff run signoff/neutcap_screen.toml`` (SIGNOFF PASS, the 11 cells
DRC and LVS clean, all 56 spec items passed) and then ``python -m
farpaircells.study.neutcap_screen report``. Its printed report is kept in
build/neutcap_screen.txt.

2 Factors and levels
====================

The finger length is 6 um in every run. Each level of width and spacing
is legal on both metals of every pair, including the wide-metal rules, so
that all 81 combinations can be drawn. The kit's wide-metal spacing
applies to Metal1 wider than 0.30 um (M1.e, 0.22 um) and to Metal2 to
Metal5 wider than 0.39 um (Mn.e, 0.24 um), and the least spacing level
is 0.21 um, so the widest level is 0.30 um. The factors and the rule that
limits each level are listed below.

======  ==================  =======  =======  =======  ==================================================
column  factor              level 1  level 2  level 3  limiting rule
======  ==================  =======  =======  =======  ==================================================
A       finger width w      0.20 um  0.25 um  0.30 um  level 1 Mn.a (Metal2 to Metal4, M1.a is 0.16 um);
                                                       level 3 M1.e_w (wider Metal1 needs M1.e, 0.22 um,
                                                       at the 0.21 um spacing); level 2 the midpoint
B       finger spacing s    0.21 um  0.28 um  0.35 um  level 1 Mn.b (M1.b is 0.18 um); levels 2 and 3
                                                       are steps of 0.07 um that no rule limits
C       metal pair          m1m2     m2m3     m3m4     m1m2 M1.e_w as for level 3 of A; m2m3 and m3m4
                                                       Mn.a and Mn.b on both metals
D       fingers n           6        10       14       no rule; the fewest and the most fingers of the
                                                       primitives' test cells, and their midpoint
======  ==================  =======  =======  =======  ==================================================

3 Cells and bench
=================

3.1 Cells
---------

The ``neutcap`` generator draws every run, the confirmation cell and one
cell at the geometry planned for the core block (``farpaircells.cells.neutcap``,
section "Screen cells"). Each holds the capacitor alone, with its inner
drain fingers 1.0 um apart edge to edge. signoff's LVS refuses a
schematic without a device, so each cell also holds the fixture of the
guard ring's test cells, one nmos of 1 um by 0.13 um in a 3 um by 3 um
P+ ring, 3 um to the left of the capacitor and on nets of its own
(``d``, ``g``, ``s``, ``vss``). No pair is in the cell, so no pair's own
coupling enters the response. The cells are named neutcap_l9_r1 to
neutcap_l9_r9, neutcap_l9_confirm and neutcap_l9_core.

3.2 Sign-off
------------

signoff/neutcap_screen.toml, written by ``python -m
farpaircells.study.neutcap_screen config``, lists the 11 cells with the
primitives' extraction setting (``parasitics = "rc"``). Each cell has five
rows at tt. The wanted capacitance of each comb must lie within 5 % of the
generator's stated value and the two combs must match within 1 %, as the
capacitor rows of the primitives' test cells require (NC_ERR and NC_MM).
The capacitance from each drain to its own gate is recorded. The metal
is the same at every corner, so the rows are measured at tt only.

3.3 Bench
---------

benches/neutcap_screen.sp is the transcapacitance bench of the
primitives' test cells (primitives datasheet, section 3.5) without the
pair's bias, written by the same module. Every comb port sits on a DC
source, one drain source carries 1 V of AC at 1 GHz, and the current into
a gate source over j omega is the capacitance from that drain to that
gate. The fixture's nets are grounded.

4 Method
========

The response of a run is the extracted capacitance of each comb over the
drawn area of one capacitor, which the generator gives as its comb width
times its comb height (``Neutcap.area``). Each run therefore has two
values, y_p of the ``dp`` to ``gn`` comb and y_n of the ``dn`` to ``gp``
comb. The score of a run is the larger-is-better signal-to-noise ratio.

::

    SN_i  = -10 log10( (1/y_p^2 + 1/y_n^2) / 2 )          dB
    m_kl  = mean of SN_i over the three runs with factor k at level l
    m     = mean of SN_i over the nine runs
    SS_k  = 3 * sum over l of (m_kl - m)^2
    SS_T  = sum over i of (SN_i - m)^2
    P_k   = 100 SS_k / SS_T                                 %

The four columns of L9 take all eight degrees of freedom of nine runs, so
the four sums of squares add up to SS_T and the contributions to 100 %.
The best level of each factor is the one with the largest m_kl, and the
additive model predicts SN at any combination as m plus the effect
m_kl - m of each of its levels. The confirmation cell is the best-level
combination. Where that combination is a run of the array, the cell
takes the combination outside the array with the highest predicted SN.
The study stops with an error where the cell that the generator draws is
not the one that the nine runs choose, and where a figure is missing,
not a number or not positive.

5 Results
=========

5.1 Runs
--------

The nine runs, the confirmation cell and the core-block cell are listed
below. C_p and C_n are the wanted capacitances, ``stated`` is the
generator's sidewall estimate from the coefficients of the kit's Magic
rules, mm is the comb mismatch and ``own`` the larger capacitance from a
drain to its own gate.

=========  ====  ====  ======  ==  =========  =======  =======  =======  =========  =========  =======  =====  =====
run        w     s     metals  n   area       C_p      C_n      stated   y_p        y_n        SN       mm     own
           (um)  (um)              (um2)      (fF)     (fF)     (fF)     (fF/um2)   (fF/um2)   (dB)     (%)    (fF)
=========  ====  ====  ======  ==  =========  =======  =======  =======  =========  =========  =======  =====  =====
r1         0.20  0.21  m1m2    6   18.603     12.843   12.843   13.213   0.6904     0.6904     -3.218   0.000  0
r2         0.20  0.28  m2m3    10  35.227     18.121   18.121   18.394   0.5144     0.5144     -5.774   0.000  0
r3         0.20  0.35  m3m4    14  56.575     21.438   21.438   21.405   0.3789     0.3789     -8.429   0.000  0
r4         0.25  0.21  m2m3    14  46.543     36.767   36.767   37.600   0.7900     0.7900     -2.048   0.000  0
r5         0.25  0.28  m3m4    6   23.628     10.650   10.650   10.654   0.4507     0.4507     -6.922   0.000  0
r6         0.25  0.35  m1m2    10  44.165     12.767   12.767   12.936   0.2891     0.2891     -10.780  0.000  0
r7         0.30  0.21  m3m4    10  37.136     26.204   26.204   26.304   0.7056     0.7056     -3.029   0.000  0
r8         0.30  0.28  m1m2    14  58.998     23.861   23.861   24.313   0.4044     0.4044     -7.863   0.000  0
r9         0.30  0.35  m2m3    6   28.835     8.042    8.042    8.128    0.2789     0.2789     -11.091  0.000  0
confirm    0.20  0.21  m3m4    14  41.629     37.152   37.152   37.293   0.8925     0.8925     -0.988   0.000  0
core       0.20  0.21  m2m3    10  30.116     25.322   25.322   25.896   0.8408     0.8408     -1.506   0.000  0
=========  ====  ====  ======  ==  =========  =======  =======  =======  =========  =========  =======  =====  =====

The extracted capacitance lies 2.8 % under to 0.2 % over the stated
value in every cell, which is the hand calculation that this figure is
held to. The two combs of every cell extract to the same value, since
they are mirror images and extraction has no random part, so the comb
mismatch cannot separate the geometries here. The mismatch of 0.19 to
0.37 % in the primitives' test cells comes from the pair and its routes
(primitives datasheet, section 3.7). No extracted netlist of the screen
holds a capacitor from a drain to its own gate, so the unwanted coupling
is 0 fF in every run. The inner fingers face each other, drain to drain,
and no gate finger faces its own drain (primitives datasheet,
section 3.1). The 1.6 to 5.0 fF of own coupling in the test cells is the
pair's and its routes'.

5.2 Response table and contributions
------------------------------------

The mean SN of each level and each factor's share of the total sum of
squares (88.275 dB^2 about a grand mean of -6.573 dB) are given below.

==================  =========  =========  =========  =======  =========  ============
factor              level 1    level 2    level 3    range    SS         contribution
                    (dB)       (dB)       (dB)       (dB)     (dB^2)     (%)
==================  =========  =========  =========  =======  =========  ============
A finger width      -5.807     -6.583     -7.328     1.521    3.469      3.93
B finger spacing    -2.765     -6.853     -10.100    7.335    81.060     91.83
C metal pair        -7.287     -6.304     -6.126     1.161    2.345      2.66
D fingers           -7.077     -6.528     -6.113     0.964    1.402      1.59
==================  =========  =========  =========  =======  =========  ============

The spacing carries 91.8 % of the variation, because the sidewall
capacitance falls as 1/s while the pitch grows with s. The width
contributes 3.9 %, through the pitch alone. Metal1's lower sidewall
coefficient makes m1m2 the worst pair, and m3m4 is 0.18 dB better than
m2m3. More fingers spread the spines and the 0.4 um gate overhang over a
larger comb.

The same screen on the generator's stated values in place of the
extracted ones (``farpaircells.study.neutcap_screen.screen`` called from
Python at f6f9d8f) gives 3.98, 92.37, 2.10 and 1.55 % and the same best
levels, so the extraction and the sidewall estimate rank the geometries
alike. tests/test_neutcap_screen.py holds the choice of the confirmation
cell on the stated values.

5.3 Best levels and confirmation
--------------------------------

The best levels are w = 0.20 um, s = 0.21 um, m3m4 and 14 fingers, which
is no run of the array, so the confirmation cell is drawn at these
levels. Its predicted and measured SN are compared below.

====================  ==============  =============  ==========
cell                  predicted (dB)  measured (dB)  difference
====================  ==============  =============  ==========
neutcap_l9_confirm    -1.094          -0.988         +0.105 dB
neutcap_l9_core       -1.686          -1.506         +0.180 dB
====================  ==============  =============  ==========

The additive model holds within 0.2 dB at both cells, against a range of
9.0 dB over the nine runs, so the interactions of the factors are small
at these levels.

6 The core block's capacitor
============================

The core block's layout, not drawn yet, takes the geometry of the
primitives' test cells, 0.20 um fingers at 0.21 um on Metal2 and Metal3.
That is the best level of width and spacing, the two factors that carry
95.8 % of the variation. It differs from the best levels in the metal
pair, and its finger count follows from its capacitance.

The core-block cell reaches 0.8408 fF/um2 and the confirmation cell
0.8925 fF/um2, so the confirmation geometry needs 94.2 % of the area for
the same capacitance. By the response table, about 2.0 % of that comes
from the metal pair (0.18 dB) and about 4.9 % from the 14 fingers
against 10 (0.41 dB), which a capacitor of the core block's size gets at
either metal pair. For the 43.81 fF of stage 1 and the 37.75 fF of stage
2 (design.toml), 0.8408 fF/um2 gives 52.1 and 44.9 um2 for each
capacitor, and m3m4 would save about 1 um2 of each. The pair's straps
run on Metal3 and the drain crossings on Metal4 in the capacitor's test
cells (primitives datasheet, section 3.4), so an m3m4 capacitor would sit
on the routing layers. The core block's layout is therefore planned on
m2m3, at about 2 % more capacitor area than m3m4.
