coast-tick datasheet
====================

coast-tick is one SiPM timing channel on the 1.8 V devices of SKY130. The sensor's anode current
enters ``in``, a regulated PMOS common gate (ct_conveyor) holds ``in`` at about 1.24 V and passes the
current to an NMOS mirror pair of gain 1/2 (ct_dled). The direct copy sinks from the summing node
``sum``. The other copy passes a switched RC delay in its gate and a 1:1 PMOS mirror, which sources it
back into ``sum``, so that every dark-count pulse collapses into a short spike. A resistive-feedback
transimpedance stage (ct_tia, Rf = 3 kOhm) holds ``sum`` at ``vbl`` and gives ``vo``. A 6-bit DAC
(ct_dac) sources the threshold current into ``sum`` less a fixed 6.5 uA pedestal, and the
discriminator (ct_disc) fires ``hit`` when ``vo`` rises through ``vbl``. Its one-sided hysteresis
(about 36 mV) is removed 29 to 35 ns after each firing. ct_ctrl decodes the pins into the selects,
and ct_bias makes every bias from the 20 uA bench current.

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet). The
operating figures come from the whole run ``signoff run signoff/channel.toml`` of the first cut, and
the results table names its own run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in
     - input
     - SiPM anode, current into the pin; held at about 1.24 V
   * - hit
     - output
     - discriminator output, CMOS
   * - dly0, dly1
     - input
     - delay code, dly1 the MSB; code 2 is the default
   * - dly_en
     - input
     - high: delay path enabled; low: the delayed copy carries only the mean (2.2 us)
   * - thr0 to thr5
     - input
     - threshold code, thr5 the MSB; about 1 uA at ``sum`` a step
   * - ibias
     - input
     - 20 uA bias current from the bench
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

Operating figures at the typical corner
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - One p.e. at ``vo``, delay code 2
     - 0.66 mV (0.51 to 1.13 mV over the corners)
     - timing bench, ``pe_mv``
   * - Direct-path transimpedance R_T
     - 1.26 kOhm
     - cancel bench, ``rt_ohm``
   * - Threshold code for 60 p.e., delay code 2
     - 16 (62.3 p.e.), trip point 61.0 p.e.
     - timing bench
   * - Dark baseline rms at ``vo``, delay code 2
     - 7.7 mV over 50 to 250 ns (about 12 p.e.)
     - dark record of the timing bench (``dark.txt``)
   * - Supply current
     - 5.05 mA
     - power bench, ``ma``
   * - DAC LSB, pedestal
     - 1.00 uA, 6.5 uA
     - dac bench

Results
-------

The table is written by ``make results`` from the last whole sign-off run. Each row's worst value
and status are the sign-off command's own, over the corners tt, ss_hot, ss_cold and ff_cold, or over
the samples where the row has them. The crossings outside CI are in the crossings document.

.. include:: results.rst

Noise breaks down at ss_hot into 3.0 uA from the conveyor, 2.9 uA from the devices on ``sum`` and
0.4 uA from the sensor's resistors, each in the row's own terms. Supply coupling comes mostly from
the conveyor's auxiliary amplifier: with that amplifier replaced by an ideal one in a block run at
tt, the coupling fell to a quarter.

Curves
------

.. image:: single_cell.png

One cell at 10 ns at each delay code and with the delay path disabled (delay bench, tt).

.. image:: dark_baseline.png

The 55 GHz dark train at delay code 3 and with the delay path disabled (cancel bench, tt).

.. image:: mip.png

One MIP at 150 ns in the dark train at delay code 2 with the threshold at 62.3 p.e. (timing bench,
tt).

The plots are drawn by ``doc/plots.py`` from the run's folder.

Limits of this first cut
------------------------

Above about 3.5 mA of input current the common gate and the inverting mirror's diode run out of
headroom, which the peak of a MIP reaches for a few ns. The DC residual of the mirror pair moves
by 7 to 26 mV at ``vo`` when the input current rises by 1 to 1.5 mA at the slow corners, which is
less than one code-2 threshold but more than 60 p.e. at delay code 0.

The benches drive every code pin from an ideal level through 1 kOhm and hold it for the whole run,
so no pin edge occurs during a record; the response of the channel to a code change is not yet
simulated.
