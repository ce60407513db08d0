Crossings
=========

The locked corners hold each range's ends together (slow devices cold at low supply, fast
devices hot at high supply, and the two skews of passives against transistors). Every block
must also work where the ranges cross the other way, so each block's shortest benches run once
at these crossings, outside CI, with the extracted holder:

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Passives
     - Temperature
     - Supply
     - Corner and settings
   * - ss_hot_low
     - ss
     - slow
     - 70 C
     - 1.08 V
     - ``--corner ss_cold --at temp=70 --at vdd=1.08``
   * - ff_hot_low
     - ff
     - fast
     - 70 C
     - 1.08 V
     - ``--corner ff_hot --at temp=70 --at vdd=1.08``
   * - ff_cold_high
     - ff
     - fast
     - 0 C
     - 1.32 V
     - ``--corner ff_hot --at temp=0 --at vdd=1.32``
   * - tt_rc_slow
     - tt
     - slow
     - 27 C
     - 1.2 V
     - ``--corner tt_rc_slow``
   * - tt_rc_fast
     - tt
     - fast
     - 27 C
     - 1.2 V
     - ``--corner tt_rc_fast``

The last two corners are not locked, so ``make crossings`` appends them (benches/crossings.toml)
to a copy of signoff/channel.toml under build/crossings. At each crossing it runs pulse, loop
and startup at 1 and 10 nA, and csa_loop (which sets both leakages itself), shaper_loop and
bias_startup once, as

``signoff sim build/crossings/channel.toml pulse loop startup --corner C --at temp=T --at vdd=V --at ileak=1n,10n``

``signoff sim build/crossings/channel.toml csa_loop shaper_loop bias_startup --corner C --at temp=T --at vdd=V``

Results
-------

The figures below come from ``make crossings`` on the circuits of commit c97e5f3 (the holder extracted, the
other blocks schematic). Every row that applies is met at every crossing and both leakages:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
     - Where
   * - gain
     - 15 to 25 mV/fC
     - 18.3 and 23.2 mV/fC
     - ss_hot_low and ff_cold_high
   * - peaking_corners
     - 300 to 500 ns
     - 316 and 482 ns
     - ff_cold_high and ss_hot_low
   * - loop_margin
     - at least 55°
     - 62.8°
     - ff_hot_low, 1 nA
   * - settling
     - at most 1 ms
     - 0.23 ms
     - ss_hot_low, 1 nA
   * - csa_margin
     - at least 60°
     - 115.6°
     - ff_hot_low
   * - shaper_margin
     - at least 60°
     - 66.0°
     - ff_cold_high
   * - bias_start
     - at most 50 µs
     - 34.2 µs
     - ss_hot_low

The peaking row of 360 to 440 ns belongs to the typical corner only, and signoff prints it as
missed at every crossing because each run is judged against every row of its bench. The
crossings are held to the 300 to 500 ns row. The CSA's open-loop gain falls to 1166 at
ff_hot_low with 10 nA, under the plan's 1300, as it does at ff_hot_rc_slow (signoff/pending).

The tables that follow are generated from the same runs.

.. include:: crossings_table.rst

The model bench
---------------

``make crossings-model`` runs the model bench at the same five crossings, five runs side by
side, as ``signoff sim build/crossings/channel.toml model --corner C --at temp=T --at vdd=V``.
Each run reruns the 256-pulse train on the transistors at 1 and 10 nA, so it also gives the
shift row there, which the other crossing runs leave out. In the crossing runs of commit
2853923 the transistors' shift is −2.3 to −7.0 mV, worst at ss_hot_low with 1 nA, inside the
8 mV of the shift row. The model agrees within 0.26 mV (ss_hot_low, 10 nA), against 2 mV. The
stretch rows are met at ff_hot_low, ff_cold_high and tt_rc_fast and missed at ss_hot_low and
tt_rc_slow, by up to −7.2 mV. The tables below are generated from those runs.

.. include:: crossings_model_table.rst
