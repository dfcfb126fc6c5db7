Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. A second reading of the plan added the last two cases. Each case below
was worked through step by step or with a linear model first. The table keeps the result and names
the test or run that now covers each case in this repository. "Pending" means that the covering row
is not met yet and stands in ``signoff/pending``.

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
     - ``timing`` bench at every corner, and ``make model-trains`` (five MIPs over 40 seeds at each
       delay code on the model, no extra firing in 160 records).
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
     - ``ctrl_flow`` bench (``flow/ctrl_flow.py``) and the planted fault ``untimed_ports``, which
       must stop the script with "no endpoint is timed".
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
     - ``noise`` bench, ``conveyor_ua``; met since the revision for supply coupling and noise (below).
   * - A2
     - The switches and resistors in the two output gates add 1.3 to 1.65 uA in the row's terms,
       on top of 2.6 to 3.2 uA from the mirror outputs.
     - breaks noise
     - Partly done: the gate paths were made four times lower in impedance (5.9 to 5.1 uA). Lower
       still, with larger capacitors and mirror outputs at L of 1 or more, is left open.
     - ``noise`` bench, ``sum_ua``; met since the revision for supply coupling and noise (below).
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

Review of the first cut
-----------------------

The first cut was then measured as a whole and read against its netlists and waveforms. The cases
below came from that reading, from runs at the crossings of the specification's ranges, and from
one-line changes to the measurement code run against its tests.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - B1
     - 20 mV on vdd read 14.2 to 20.6 uA input-referred. The auxiliary pair's PMOS mirror load
       followed vdd on its diode side but not on ``g``, so its drain junction and overlap (about
       0.17 pF) moved ``g`` and ``in``, and the sensor's 73 pF turned 1.4 mV at ``in`` into 40 uA.
     - breaks supply_coupling
     - The auxiliary amplifier is a folded cascode whose output is held against vss, with its
       cascode level taken from ``vri`` and filtered to vss. The row reads 4.9 to 6.7 uA. The
       largest path left is the DLED's inverting mirror, whose gate and output cascode source
       follow vdd (3.1 uA at tt). Three attempts are recorded and the row stays open.
     - ``supply`` bench at every corner; the path analysis in the design notes; met since the revision (below).
   * - B2
     - The noise row read 4.18 uA at ss_hot, because it divides by the code-2 peak, about a fifth
       of the direct one.
     - breaks noise
     - Code 2 moved to 0.69 ns at tt, which raises the divisor, and the folded amplifier
       lowered the conveyor's share. The row reads 3.74 uA. A faster conveyor loop raised the
       divisor further only by losing phase margin. Three attempts are recorded and the row stays
       open.
     - ``noise`` bench with its shares; met since the revision (below).
   * - B3
     - Code 0 read -0.084 ns at ss_cold, so the delayed copy led and each cell's response began
       with its negative lobe; that same lobe gave four firings in function_code0 at ss_cold.
     - breaks function_code0
     - Each gate's PMOS is four times wider, so the switch no longer sets the stand-in's delay,
       and the stand-in was re-centred on the extracted core. Code 0 reads 0.066 to 0.200 ns and
       function_code0 gives two firings at every corner. At ff and 85 C code 0 still reads 0.28 to
       0.36 ns on the extracted core.
     - project row ``delay_lead`` (code 0 at 20 ps or more) and ``twomip`` at every corner; the
       hot crossings stay in pending.
   * - B4
     - No run held the function under mismatch, although the mirror pair's residual moves the
       baseline against the threshold.
     - margin on function
     - Project row function_mismatch: exactly one firing in each of ten fixed-seed mismatch
       samples of the timing bench at tt. The pedestal was set so that the residual's spread over
       those samples stays within the DAC's codes.
     - project row ``function_mismatch``.
   * - B5
     - disc_hold read 26.2 to 39.1 ns in its 25 to 40 ns window, and 19.7 to 79.6 ns at the
       crossings. The mirror pair's stack runs out of headroom above about 3.5 mA.
     - margin on disc_hold; input range
     - The hold timer is a gate capacitor drained by a current mirrored off the bias, 28.6 to
       35.1 ns over corners and crossings. For the mirror pair the analysis shows that the stack of
       the delayed copy, not the cascode bias, sets the limit, and two cascode biases taken from
       the mirror's gate failed at ss_cold. The channel is specified as linear up to about 2 mA
       above the mean dark current, and every function row holds with a MIP.
     - ``disc`` bench at every corner and crossing; ``timing`` and ``twomip`` benches.
   * - B6
     - 20 of 42 one-line changes to the measurement code passed its tests. No bench function had
       a case of known answer, and several measurements accepted NaN or a search start outside the
       record.
     - hides faults
     - Every printed figure has a known-answer case from a written file, with both orders where a
       worst or a first is picked and a garbled input that must fail. A run of 40 one-line changes
       afterwards was caught in full.
     - pytest, ``tests/``.
   * - B7
     - Comments and sizing scripts disagreed with the cells (the conveyor's current, the pedestal,
       the old conveyor in its sizing script), a tap resize could silently do nothing, and results
       were typed into two documents by hand.
     - misleads
     - The sizing scripts print the sizes that the cells hold, the tap resize fails when it finds
       no device, and one generated results table is included by the datasheet.
     - ``sizing/size_frontend.py``, ``sizing/size_dled.py``; pytest of the results script.
   * - B8
     - At ff, 85 C, 1.71 V with high passives code 0 of the DAC already sat 94 p.e. above the
       baseline, because the mirror pair's residual rose to 21 uA; code 0 of the delay read
       0.276 ns, disc_hold and disc_input missed.
     - breaks timing_threshold at a crossing
     - The pedestal is 12 uA, which puts the residual's spread over corners, crossings and
       mismatch inside the DAC's range (60.0 p.e. at that crossing). disc_hold and disc_input are
       met at every crossing. The code-0 delay at the hot crossings stays listed.
     - ``make crossings`` and its document.
   * - B9
     - At ff and 85 C supply coupling read 2.62 uA, the inverting mirror's mains and the fold
       cascodes near triode.
     - breaks supply_coupling
     - More Vsd for the mains, ``vcp`` tracking vdd, ``vcf`` from a replica of ``g``.
     - row ``supply_coupling_hot``
   * - B10
     - At ss and 85 C noise read 3.21 uA at 1.89 V: the gate switches' NMOS followed vdd and
       shortened code 2.
     - breaks noise
     - PMOS-led switches, 7 um gate resistors, stand-in re-centred.
     - row ``noise_supply``

Review of the amended plan
--------------------------

The repairs above changed the plan in five places: a folded auxiliary amplifier with a floor on
``g``, a 12 uA pedestal, longer delay taps with a wider gate switch and a re-centred stand-in, a
current-drained hold timer, and the drawn core. A reviewer with no part in the design read only the
requirements, the plan and these changes, worked the cases by hand with single-device operating
points, and reported the cases below. Figures marked as estimates are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - C1
     - With the devices on ``sum`` at 2.4 uA and the sensor at 0.6 uA the conveyor's share must fall
       from 2.8 to 1.7 uA. The auxiliary pair already runs at gm/ID 13.4 at ss_hot, so widening it
       gives at most 1.9 times the gm, and the fold sources add about half again to its input noise
       (estimated).
     - breaks noise
     - None yet. The next attempt widens the pair towards weak inversion, lengthens the fold
       sources, and runs the DLED's NMOS copies at lower gm/ID, within a new power budget.
     - ``noise`` bench; met since the revision (below).
   * - C2
     - 9.65 mW at tt leaves 0.35 mW under the limit, and ff_cold reads 10.3 mW. The pair's tail
       (1.8 mA) exceeds one fold source (about 1 mA, estimated), so a fully steered pair empties one
       fold node.
     - margin on power
     - None for the row, which is met at tt. A power allocation comes with the noise fix above.
     - ``power`` bench.
   * - C3
     - With the DLED's path removed the rest still sums to 1.7 uA at tt, about 2.3 uA at the worst
       corner (estimated by the measured corner spread). The DLED's path is about 78 fF from
       ``sum`` to a node that follows vdd, and a filtered rail for the inverting mirror would need
       600 pF or a 70 mV drop.
     - breaks supply_coupling
     - None yet: the delayed copy's inversion must move to a vss-referenced path, or the direct
       path must carry a matched coupling, and the conveyor's path must return to about 0.4 uA.
     - ``supply`` bench; met since the revision (below).
   * - C4
     - On the plan's p.e. scale the residual at ff, 85 C, 1.89 V is 53 to 130 p.e. and spreads
       by about 50 uA over the mismatch run at tt, which no single pedestal fits in 63 codes.
     - margin on timing_threshold
     - The measured p.e. at ``sum`` is larger than the plan's scale. The timing bench found a
       code between 60 and 66 p.e. at every corner, at the crossings and in all ten mismatch
       samples at tt (codes 12 to 37). A slow baseline holder would remove the residual from the
       threshold's range and is the fix if the spread grows.
     - project row ``function_mismatch``; ``make crossings``.
   * - C5
     - Code 0 spans 0.066 ns (ss_cold, extracted) to 0.27 to 0.33 ns (ff, 85 C, schematic), wider
       than the 0.23 ns window, so no fixed stand-in capacitor holds every crossing.
     - breaks delay_lowest at the hot crossings
     - None yet. A MOS gate capacitor and a faster mirror at L = 0.35 were tried and not kept
       (design notes). A replica of the mirror's lag in the direct path is the next attempt.
     - ``delay`` bench and project row ``delay_lead`` at every corner; the crossing stays in
       pending.
   * - C6
     - With a stand-in diode the reviewer found the common gate at about 0.1 V of Vsd at 3 mA at
       ss_hot (estimated), so the clamp binds from about 3 mA, well short of a 5 mA peak, and the
       clamp's level rises at hot corners.
     - breaks the plan's 0 to 6 mA range
     - None for the rows: every function and timing row holds with a MIP at every corner, and the
       datasheet states linear operation up to about 2 mA above the dark current. With 3 mA into
       ``in`` the loop gain falls (crossover 8 MHz at ss_hot) but the loop stays stable.
     - ``timing``, ``twomip`` and ``stability_mip`` benches.
   * - C7
     - The conveyor's margin of 52 to 55 degrees was measured only at 1.3 mA, and the common gate's
       transconductance rises on a MIP's leading edge.
     - margin on conveyor_stability
     - A second stability bench at 3 mA into ``in``. Its margin reads 57.8 to 110 degrees over the
       four corners, because the loop gain falls as the common gate nears triode.
     - project row ``conveyor_margin_mip``.

Checked and not faults: the fold sources' headroom at 1.71 V and ss_cold, the hold timer's
arithmetic against the measured 28.6 to 35.1 ns, the monotonic delay codes, and the DAC's step of
1.9 to 4.7 p.e.

Review of the revision for supply coupling and noise
----------------------------------------------------

The revision that takes the dark current's mean out ahead of the mirror pair, raises and cascodes
the common gate's bias, narrows the devices whose nodes follow vdd and quiets the auxiliary pair
was reviewed twice before it was built, each time by one reviewer who saw only the specification
and the revised plan. The first reading gave R1 to R3, the second N1 to N8. Both worked by hand
calculation, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - R1
     - A mirror chain sized for a small standing current cannot carry a MIP. At ss_cold and 1.71 V
       a diode for 0.37 mA has a ceiling near 1.15 mA, the common gate enters triode and about
       60 pC parks on the sensor.
     - breaks timing and function
     - The standing current is 0.58 mA, and a shunt at ``iout`` takes what exceeds the chain's
       ceiling. The delayed copy's cascode stays as wide as the direct one's, because a MIP drives
       both mains into triode, and the discriminator's hysteresis of about 50 mV holds through the
       undershoot that follows the clipped MIP (design notes). On one train two MIPs 50 ns apart at
       ss_cold fired twice, each within 3 ns, but a second MIP 50 ns after a first is not reliably
       timed; the common gate still leaves saturation about 5 ns after a MIP's
       onset, after the firing.
     - ``timing``, ``twomip`` (function_code0) and ``timing_slow`` at every corner; the 50 ns two-MIP run at ss_cold (design notes)
   * - R2
     - A bias source for several times 0.1 mA within 0.41 V of headroom couples vdd into ``in``
       through its drain junction and overlap.
     - breaks supply_coupling
     - The source is cascoded, the cascode's source is bypassed to vss by 15 pF, and every path
       has its share before and after in the design notes.
     - ``supply`` at every corner; ``sizing/supply_paths.py`` shares in the design notes
   * - R3
     - A loop with a time constant of tens of us cannot settle inside a 250 ns record, and a failed
       operating point falls back to a transient start that no row would notice.
     - every transient row silently wrong
     - Every train starts at its mean, every transient deck and command bench solves the operating
       point at that mean and writes the DLED diode's current there and at the start of each
       record, and a post that finds no such file fails.
     - project rows ``start_timing``, ``start_twomip``, ``start_cancel``, ``start_delay``,
       ``start_supply``, ``start_power`` and ``start_model`` (within 5 %); ``mean_loop``
   * - N1
     - If the bias source's cascode took its gate from ``vbp``, which follows vdd, the bypass at
       its source would fight the gate and every supply edge would step the current into ``in``
       (4 to 35 uA estimated).
     - breaks supply_coupling
     - The cascode's gate comes from a replica cascode whose source sits 0.22 V above ``in`` and is
       filtered to vss, and the bias source has its own 20 uA reference decoupled to vdd. At
       ss_cold the source alone still gave 3.8 uA until its cascode was made twice as wide.
     - ``supply`` at every corner; the bias source's share in the design notes
   * - N2
     - With the inverting mirror quiet, 2.35 uA remained, already over the limit, and no change
       in the plan acted on the TIA's share.
     - breaks supply_coupling
     - Each share has a named change: the auxiliary pair cascoded, the mirror's ground
       capacitance balanced, the TIA's tail at L = 1 and the DAC's off switches at minimum width.
     - ``supply`` at every corner; ``sizing/supply_paths.py`` shares before and after
   * - N3
     - The sink's gate and the raised bias source could add their noise at ``iout`` and ``in``,
       0.2 to 5.4 uA^2 from an unfiltered loop amplifier.
     - breaks noise
     - The sink's gate is filtered to vss by about 100 kOhm and 1.8 pF plus its own gate, with the
       corner 12.8 times or more above the loop's unity gain and under 1 MHz; the sink is
       degenerated. The whole mean loop gives 0.03 uA^2 at ss_hot.
     - ``noise`` at ss_hot; the budget per source in the design notes
   * - N4
     - With the bias source at 0.1 mA a loop that can only sink would starve the mirrors at a low
       dark rate, doubling the mirror's lag.
     - breaks delay and timing at start of life
     - The bias source is 0.7 mA, 1.12 to 1.23 times the standing current, so the sink still
       carries current with no dark current; the standing current moves by under 5 % between full
       and no dark current.
     - bench ``timing_slow`` (10 MHz of dark counts) and rows ``function_slow`` and ``timing_slow``
       at every corner; ``mean_loop`` prints the standing current at both
   * - N5
     - Saturation voltages grow about 1.34 times at 85 C, so the chain's ceiling at ss_hot could
       fall under the current at a 60 p.e. crossing.
     - breaks timing at ss_hot
     - The shunt takes what exceeds the ceiling. A DC sweep at 1.71 V finds the common gate out of
       saturation at 0.7 mA above the dark current at ss_hot and 1.2 mA at ss_cold, after the
       firing; every timing row holds.
     - ``timing``, ``twomip`` and ``timing_slow`` at ss_hot and ss_cold; the sweep in the design notes
   * - N6
     - The loop's time constant has a floor set by a MIP's charge, and a set-point above the
       shunt's knee could let the integrator rail with the chain at its ceiling.
     - breaks timing at that corner
     - The set-point is a replica of the diode, so it follows the diode over the corners, and the
       shunt's onset is 0.2 V under ``in``, above the standing ``iout``. The time constant is 2.6 to
       15 us, and a second MIP 50 ns after the first moves the sink by under 30 uA.
     - ``mean_loop`` (rows ``mean_loop_margin`` and ``mean_loop_gain``) at every corner; the 50 ns
       two-MIP run at ss_cold in the design notes
   * - N7
     - The loop's start-up cannot be shown inside a CI record, and a starved loop would read
       better on the noise and supply rows.
     - row unmeasurable, false pass of noise and supply
     - Each record's start is held to the operating point at the train's mean, ``mean_loop``
       prints the standing current, and the start-up from a vdd ramp runs outside CI.
     - rows ``start_*`` and ``mean_loop_gain``; ``make loop-startup`` (design notes)
   * - N8
     - The model's agreement row cannot see the ceiling, the shunt or the loop.
     - false pass of the model's long records
     - ``ct_mean_va`` holds the loop and the shunt's knee with parameters from block runs at the
       corner. The DLED's own ceiling is not modelled, so the model's ``vo`` returns sooner after
       a MIP than the transistors'; the behavioural model document states it.
     - ``model`` bench; the two-MIP record of the model against the transistors at tt

Checked and sound by the second reviewer: the power freed, the core's noise scaling with its
current, the sink's and the bias source's own channel noise, the input row, the cancellation under
the slow loop, R_T at 1 MHz, and the inverting mirror's lag at a fixed gm/ID.
