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
``python3 -m ct.results --crossings``. The run took 3 minutes with ``CROSSING_JOBS=8``. The target
writes the table when rows are missed, and then fails. A figure that a bench did not print shows
"no figure" in the table.

Results
-------

.. include:: crossings_table.rst

Findings
--------

In the run named above (commit f15da7c, ct_dled extracted, the other blocks as schematics with
estimated wire loads), every row held at every crossing except one.

delay_lowest reads 0.394 ns at fast_hot and 0.335 ns at fast_high_rc against 0.25 ns, while the
sign-off corners read 0.223 ns at most. The inverting mirror's lag grows with temperature faster
than the direct gate's stand-in, and the half-size mirror with its balance capacitor lags more than
the full-size one did. The attempts to make the stand-in follow the transistors are in the design
notes, and the case is listed in signoff/pending.

timing_threshold reads 60.7 to 62.2 p.e. Every crossing gave exactly one firing, 3.02 to 3.59 ns
after the MIP started. The discriminator's hold reads 28.6 to 35.1 ns and its input capacitance
43.3 fF at most, the conveyor's phase margin 48.8 degrees at least, and the power 8.95 mW at most.
