=============================
Gate bias of the core block
=============================

1 Design
========

Both stages of ``lna`` have grounded sources and take their gate voltage
from one replica on ``ibn``, which ``cgm_bias`` feeds. The gate bias of a
stage is therefore set by the reference's current into the replica, and
at a fixed width it fixes the stage's current density. Both pairs sit at
the same gate voltage, so the two densities differ only through their
drain voltages. The chosen bias is the reference's own at every corner,
which the table below gives at tt.

.. list-table::
   :header-rows: 1

   * - stage
     - width (um)
     - Vgs (V)
     - current of each device (mA)
     - density (uA/um)
     - Gmax at 1 GHz (dB)
     - NFmin at 1 GHz, 290 K (dB)
   * - 1
     - 56
     - 0.596
     - 1.274
     - 22.7
     - 16.97
     - 1.215
   * - 2
     - 72
     - 0.596
     - 1.856
     - 25.8
     - 20.28
     - 0.774

Every figure here comes from ``python -m farpaircells.study.bias --jobs 8
--plot doc/figures/bias.png`` at commit 6be6a0d.

2 Sweep
=======

2.1 Method
----------

Each stage is the two-port of the neutralization sweep (Neutralization of
the core block, section 2.1): the pair finger by finger, its loads, its gate bias, the
replica and Cn of design.toml, between 100 ohm differential ports. The
first run takes the reference's own bias. The later runs force ``ibn``
through 1 mohm from a source stepped from 0.45 to 0.80 V in 25 mV steps,
at fixed width, and read the current of the + device, Gmax at 1 GHz
(scikit-rf) and NFmin at 1 GHz referred to 290 K. Forcing the
reference's own gate voltage gives its current within 0.2 % and its NFmin
within 0.01 dB (tests/test_bias.py).

2.2 Results
-----------

The figure below plots Gmax and NFmin at 1 GHz against the current
density of each stage at every corner, with a dot at the reference's bias.

.. image:: figures/bias.png
   :width: 100%

The table below sets the reference's bias beside the least NFmin of the
sweep at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - stage 1 density (uA/um)
     - stage 1 NFmin (dB)
     - stage 1 least NFmin (dB) at (uA/um)
     - stage 2 density (uA/um)
     - stage 2 NFmin (dB)
     - stage 2 least NFmin (dB) at (uA/um)
   * - tt
     - 22.7
     - 1.215
     - 0.921 at 52.1
     - 25.8
     - 0.774
     - 0.535 at 70.4
   * - ss_hot
     - 20.5
     - 1.447
     - 1.140 at 41.2
     - 23.4
     - 0.932
     - 0.679 at 62.2
   * - ff_cold
     - 24.8
     - 0.950
     - 0.695 at 57.3
     - 27.7
     - 0.601
     - 0.398 at 86.8
   * - ss_hot_rlow
     - 25.6
     - 1.491
     - 1.219 at 49.2
     - 29.0
     - 0.962
     - 0.733 at 72.6
   * - ff_cold_rhigh
     - 19.9
     - 0.929
     - 0.655 at 47.3
     - 22.4
     - 0.586
     - 0.373 at 73.2
   * - sf
     - 22.5
     - 1.213
     - 0.925 at 51.4
     - 25.6
     - 0.772
     - 0.542 at 69.3
   * - fs
     - 22.6
     - 1.214
     - 0.915 at 47.3
     - 25.5
     - 0.775
     - 0.530 at 72.0
   * - ss_cold
     - 17.8
     - 0.953
     - 0.691 at 42.9
     - 20.4
     - 0.598
     - 0.403 at 58.9

NFmin falls steeply up to about 15 uA/um and slowly beyond. Its least
lies at 41 to 87 uA/um, where the load drop pushes the pair toward its
linear region, and Gmax falls past about 50 uA/um in stage 1 and 75
uA/um in stage 2 for the same reason.

3 Chosen bias
=============

The reference's bias is kept. At it NFmin lies 0.26 to 0.31 dB over the
least of the sweep in stage 1 and 0.20 to 0.25 dB in stage 2, and Gmax
lies about 3 dB under its peak in stage 1. Both would need twice the
current or more, and the block already draws 6.52 mA at tt and 7.55 mA at
ss_hot_rlow against B1's 8 mA (lna datasheet, section 5). The noise
figure of B4 is set by the 100 ohm source far from the optimum source
impedance (about 1.2 kohm + j0.4 kohm for stage 1 at tt), not by NFmin, so
the 0.3 dB that more current buys on NFmin would not carry over to B4.
The source-impedance study (pending row ``study:source_impedance``) takes
that up.
