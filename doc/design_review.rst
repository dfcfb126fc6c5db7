Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. A second reading of the plan added the last two cases. Each case below
was worked by hand or by a linear model first. The table keeps the result and names the test or run
that now covers each case in this repository. "Pending" means the covering part is not built yet
and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - 1
     - About half of a cell's fast charge returns through the other cells' 12.5 Ohm quench path and
       the cancellation keeps only the first part of the tail, so one p.e. is 0.4 to 1.1 uA
       input-referred at code 2. A 1.5 uA LSB at ``sum`` would then be 7 to 12 p.e. and the lowest
       code at or above 60 p.e. would land at 67 to 74 p.e.
     - breaks timing_threshold
     - The DAC LSB is 1 uA at ``sum`` (about 4 p.e. at typical) and every threshold is set in the
       p.e. measured at the corner.
     - ``timing`` bench prints ``pe_mv`` and ``thr_pe`` at every corner.
   * - 2
     - A 2 % direct-to-delayed gain error is 8.5 uA at ``sum``, which a sourcing-only DAC cannot
       undo, so the residual offset of 36 to 77 p.e. blocks the 60 p.e. threshold.
     - breaks timing_threshold
     - Both mirrors are wide-swing cascodes with every cascode well on its own source, so that
       the mains of each pair see the same Vsd, and a fixed 6.5 uA pedestal sinks from ``sum`` so
       that code 0 sits above the baseline whatever the residual's sign.
     - ``timing`` bench prints ``baseline_mv``; the ``dac`` bench sweeps all 64 codes.
   * - 3
     - The noise row divides by the code-2 peak, only 0.2 to 0.25 R_T, so noise made at ``sum``
       counts four to five times; with mirror devices at gm/ID 8 the total reads 3.3 to 5.0 uA.
     - breaks noise
     - k = 1/2, Rf 3 kOhm, I_B 0.1 mA, mirror gm/ID 7 to 8, and a noise budget in the row's own
       terms. The row is still missed (see the datasheet).
     - ``noise`` bench prints the conveyor's, the summing node's and the sensor's shares.
   * - 4
     - The sensor's admittance is 90 to 120 mS at 100 to 200 MHz, so 1 nV/sqrt(Hz) at ``in`` reads
       1.5 uA on its own.
     - breaks noise
     - The auxiliary pair runs at gm/ID 15 with 0.45 mA a side and a low-gm mirror load. The share
       is still above its 1.5 uA budget.
     - ``noise`` bench, ``conveyor_ua``.
   * - 5
     - The kit's RC moves +34 % at ss_hot and -27.5 % at ff_cold, and the 50 % delay falls as the
       front end gets faster, so delay targets at the limits fail at the corners.
     - breaks delay_highest or delay_lowest
     - Targets of about 0.15, 0.35, 0.55 and 0.75 ns at tt, tap capacitors set from runs of the real
       front end at ss_hot and ff_cold, and an equal switch and resistor in the direct copy's gate.
     - ``delay`` bench at every corner.
   * - 6
     - Charge injected at ``sum`` bypasses the cancellation; about 12 fF of well junction on the
       inverting mirror's cascode and the mirror-gate lag give 1.5 to 1.7 uA at 2e7 V/s.
     - breaks supply_coupling
     - The inverting mirror's output cascode and the DAC switches sit in wells tied to their
       sources. The row is still missed (see the datasheet).
     - ``supply`` bench.
   * - 7
     - A common gate with its well on vdd moves its threshold by about 3.8 mV for the 20 mV square,
       and an input level that follows vdd drives the sensor's 73 pF.
     - breaks supply_coupling
     - The common gate's well is tied to ``in``, ``in`` is held against the ground-referenced ``vri``,
       and ``vri`` and ``vbl`` are filtered with MIM capacitors.
     - ``supply`` bench with the bench SiPM on ``in``.
   * - 8
     - With a residual offset and no ripple, the peak of v(vo) - v(vbl) reads the offset as coupling.
     - row unmeasurable
     - The supply bench takes the peak deviation from the mean over a quiet window before the
       first edge.
     - ``supply`` bench and the pytest cases of ``peak_deviation``.
   * - 9
     - A hysteresis of 10 to 20 p.e. fires again as the MIP falls back through 60 p.e. 9 to 18 ns
       later with its own photon noise.
     - breaks function
     - Hysteresis of 40 to 50 p.e., released below the threshold.
     - ``timing`` bench at every corner; the model's five-MIP trains are pending.
   * - 10
     - A symmetric hysteresis trips 5 to 10 p.e. above ``vbl``, so a printed 61 p.e. is really
       66 to 71 p.e.
     - false pass of timing_threshold
     - One-sided hysteresis that trips at zero differential input, and ``trip_pe`` printed beside
       ``thr_pe``.
     - ``timing`` bench prints ``trip_pe``; ``disc`` bench prints ``trip_mv``.
   * - 11
     - ct_ctrl is combinational, so OpenSTA times no path and reports 1e30, which meets min 0.
     - false pass of logic_slack
     - Every input-to-select path timed against a virtual clock; the flow script fails when no
       endpoint is timed or the slack reads 1e29 or more.
     - Pending: the flow script and its planted case are not built yet.
   * - 12
     - At delay code 0 the p.e. is about 0.27 of the code-2 p.e., so a fixed hysteresis of 40 to
       50 code-2 p.e. is 150 to 180 code-0 p.e. After one MIP, release needs ``vo`` far below the
       baseline, ``hit`` stays high and later MIPs are lost. At code 2 a threshold near the baseline
       latches the same way.
     - breaks function at code 0 and threshold scans
     - The discriminator drops its hysteresis about 30 ns after each firing, so ``hit`` then
       releases whenever ``vo`` is below the trip point.
     - ``twomip`` command bench and the project's row ``function_code0``: two MIPs at delay code 0
       must give two firings; ``disc`` bench prints ``hold_ns`` and ``release_late_mv``.
   * - 13
     - No corner run holds the discriminator's random offset, so a discriminator with a 20 p.e.
       offset sigma would pass every row while a -2 sigma chip fires on the dark baseline.
     - false pass of function and timing
     - A fixed-seed mismatch run of the discriminator's trip point in p.e., held to the 5 p.e. sigma
       budget.
     - ``offset`` command bench and the project's row ``disc_offset`` (sigma over ten samples).

Checked and not faults: the power arithmetic, the conveyor's phase margin with the bench SiPM, the
code-3 cancellation ratio and the delay_lowest arithmetic.

Review of the amended plan
--------------------------

The first cut changed the plan in eight places: the loop-breaking pins ``ins`` and ``fb``, a delay
network of switched capacitors with a matching direct gate, wide-swing cascodes in both mirrors, a
stronger auxiliary pair, a 6.5 uA pedestal, a three-stage discriminator whose hysteresis is removed
by a timer, the p.e. taken from the positive lobe, and trains played by filesource. A reviewer with
no part in the design read only the requirements, the plan and these changes, worked the cases by
hand and with short runs of its own, and reported the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - A1
     - The auxiliary pair at 0.9 mA a side gives 2.4 to 2.5 nV/sqrt(Hz) at ``in`` at ss_hot, with
       the kit's excess channel noise and 1/f noise, which reads 3.6 to 3.8 uA in the row's terms.
     - breaks noise
     - None yet: one input device of about 30 mS with a small reference side needs about 2 mA,
       which the power row cannot give without savings elsewhere. The noise row stays open.
     - ``noise`` bench, ``conveyor_ua`` (3.0 uA at ss_hot); pending.
   * - A2
     - The switches and resistors in the two output gates add 1.3 to 1.65 uA in the row's terms,
       on top of 2.6 to 3.2 uA from the mirror outputs.
     - breaks noise
     - Partly done: the gate paths were made four times lower in impedance (5.9 to 5.1 uA). Lower
       still, with larger capacitors and mirror outputs at L of 1 or more, is left open.
     - ``noise`` bench, ``sum_ua`` (2.9 uA at ss_hot); pending.
   * - A3
     - A plain RC timer spreads 1.9 to 1 between ss_hot and ff_cold, wider than the 25 to 40 ns
       hold window.
     - breaks disc_hold
     - The timer carries a small always-on PMOS pull-up that narrows the spread to 26 to 39 ns.
       The margin is about 1 ns at both ends, so a timer charged from a current mirrored off
       ``ibias`` is the next step.
     - ``disc`` bench, project row ``disc_hold`` at every corner.
   * - A4
     - A transmission gate of regular devices at the 0.88 V diode node reaches 3 kOhm at ss_cold,
       which would push the code-3 cancellation ratio to 0.5.
     - breaks cancellation at ss_cold
     - The gates pair a 16 um nfet_01v8 with a 16 um pfet_01v8_lvt, whose Vsg of 0.88 V keeps it
       on at ss_cold. The worst ratio is 0.39 at ss_cold.
     - ``cancel`` and ``delay`` benches at every corner.
   * - A5
     - The fixed-bias wide-swing NMOS mirror squeezes its mains as the current rises, so
       ``iout`` passes ``in`` less 0.15 V at about 3 mA and the common gate loses its headroom;
       the MIP's cancelled pulse then lacks its undershoot.
     - breaks the 0 to 6 mA input range
     - Partly done: cascodes three times wider move the limit to about 3.5 mA, which a MIP's peak
       passes for a few ns. Every function and timing row holds at every corner. A cascode bias
       that tracks the diode node is left open.
     - ``timing`` and ``twomip`` benches; the datasheet states the limit.
   * - A6
     - If the two-MIP bench kept the code chosen at delay code 2, the first MIP at code 0 would not
       fire.
     - breaks function_code0
     - Already handled: the bench measures the p.e. and the code at delay code 0 and prints
       ``thr_pe``.
     - ``twomip`` bench.
   * - A7
     - With ``amplstep=true`` filesource delivers 21 to 27 fC for a 24 fC cell, depending on where
       the steps fall.
     - breaks timing_threshold
     - Already handled: ``amplstep=false`` with the samples at the bin centres.
     - pytest ``test_filesource_delivers_one_cell_charge``.

Checked and not faults: the CPU time of a 250 ns record, the conveyor's phase margin with the bench
SiPM, the ``in`` level against the bias source's headroom, the power sum, the residual against the
pedestal, the discriminator's operating point and the probes' placement. Note that without the
sensor, with 1 to 5 pF on ``in``, the conveyor's margin falls to 12 to 43 degrees. The channel is
used only with the sensor, and the input bench is an AC analysis, which reads the impedance either
way.
