Crossings
=========

The sign-off corners pair the process with the passives in the same direction (ss with high
resistors and capacitors, ff with low ones) and the slow process with the low supply. The
specification's ranges also allow the crossings below, which are run outside CI before the corners
count as closed. They are listed in ``crossings/crossings.toml``, which includes
``signoff/channel.toml`` and adds only these corners, so every cell, bench, row and limit is the
sign-off configuration's own and the sign-off command judges each figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.71 V
     - -30 C
     - typical
   * - fast_hot
     - ff
     - 1.71 V
     - 85 C
     - low
   * - slow_low_rc
     - ss
     - 1.71 V
     - -30 C
     - low
   * - fast_high_rc
     - ff
     - 1.71 V
     - 85 C
     - high

The sign-off corner ss_cold is already ss at -30 C and 1.71 V with high passives, so slow_cold takes
the typical passives. The two fast crossings sit at 85 C and the low supply, where the discriminator's
input capacitance and the conveyor's headroom are at their worst.

Each block's shortest bench runs at every crossing, with the timing bench for the whole channel and
its logic:

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - ct_bias
     - power (every bias from the 20 uA reference)
   * - ct_conveyor
     - input
   * - ct_dled
     - delay
   * - ct_tia
     - stability (both loops, the conveyor's as well)
   * - ct_dac
     - dac
   * - ct_disc
     - disc
   * - ct_ctrl and the channel
     - timing

Mismatch samples are left out (``--samples 0``), since the rows that use them are judged at tt.

Running
-------

``make crossings`` runs the benches with ``signoff sim`` into ``build/crossings``, keeps the command's
output in ``build/crossings.log``, and writes ``doc/crossings_table.rst`` from both with
``python3 -m ct.results --crossings``. The run takes about 40 minutes on two cores and must not
share them with another simulation (``CROSSING_JOBS=1`` halves its use). A row that a bench cannot
measure shows "no figure" in the table.

Results
-------

.. include:: crossings_table.rst
