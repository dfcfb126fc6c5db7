coast-tick datasheet
====================

coast-tick is one SiPM timing channel on the 1.8 V devices of SKY130. The sensor's anode current
enters ``in``, a regulated PMOS common gate (ct_conveyor) holds ``in`` at about 1.24 V and passes the
current to an NMOS mirror pair of gain 1/2 (ct_dled). The common gate's gate is driven by a folded
cascode amplifier whose output is referred to vss, so that supply ripple does not reach ``in``. A
slow loop (ct_mean) sinks the dark current's mean at ``iout``, so the mirror pair carries a fixed
standing current of about 0.58 mA whatever the dark rate, and a shunt at ``iout`` takes what a MIP
drives beyond the pair's range. The direct copy sinks from the summing node
``sum``. The other copy passes a switched RC delay in its gate and a 1:1 PMOS mirror, which sources it
back into ``sum``, so that every dark-count pulse collapses into a short spike. A resistive-feedback
transimpedance stage (ct_tia, Rf = 3 kOhm) holds ``sum`` at ``vbl`` and gives ``vo``. A 6-bit DAC
(ct_dac) sources the threshold current into ``sum`` less a fixed 12 uA pedestal, and the
discriminator (ct_disc) fires ``hit`` when ``vo`` rises through ``vbl``. Its one-sided hysteresis
(about 50 mV) is removed 29 to 35 ns after each firing. ct_ctrl decodes the pins into the selects,
and ct_bias makes every bias from the 20 uA bench current.

.. code-block:: text

              ibias 20 uA                            dly0 dly1 dly_en thr0..thr5
                   |                                              |
               ct_bias (vbn vbp vri vbl)                      ct_ctrl (sky130_fd_sc_hd)
                                                                  | taps, bypass, DAC selects
    SiPM   in  +-------------+ iout +---------------------------+ sum +--------+ vo  +---------+
    anode ---->| ct_conveyor |--+-->| ct_dled                   |---->| ct_tia |---->| ct_disc |--> hit
               | regulated   |  |   | NMOS mirror pair, k = 1/2 |  ^  | Rf, Cf | vbl | timed   |
               | PMOS CG     |  |   | direct copy sinks         |  |  +--------+---->| hyst.   |
               +-------------+  |   | delayed copy: RC on the   |  |                 +---------+
                                |   | gate, 1:1 PMOS mirror     |  +-- ct_dac (6 bits into sum)
                        ct_mean +   +---------------------------+
                 mean sink, shunt

ct_dled is drawn (``layout/core.py``), and every figure of a bench that holds it comes from its
extracted netlist with the other blocks as schematics with estimated wire loads. The logic is
simulated as the transistors of its synthesised kit cells in every channel bench.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - in
     - input
     - about 1.24 V, current into the pin
     - SiPM anode
   * - hit
     - output
     - CMOS, vss to vdd
     - discriminator output, rising on a firing; loaded by one kit buffer (buf_2) and 20 fF in the benches
   * - dly0, dly1
     - input
     - CMOS
     - delay code, dly1 the MSB; code 2 is the default
   * - dly_en
     - input
     - CMOS
     - high: delay path enabled; low: the delayed copy carries only the mean (2.2 us)
   * - thr0 to thr5
     - input
     - CMOS
     - threshold code, thr5 the MSB; about 1 uA at ``sum`` a step. The code for 60 p.e. depends on
       supply and temperature, so it is set at the operating supply and temperature.
   * - ibias
     - input
     - 20 uA into the pin
     - the only bias; every other bias is mirrored from it
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - one supply for the analog blocks and the logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.71 to 1.89 V
   * - Temperature
     - -30 to 85 C
   * - Process
     - ss, tt and ff, with the passives high at ss and low at ff
   * - Sensor
     - the bench SiPM (40,000 cells, Cd 14.6 fF, Cq 1 fF, Cgrid 36 pF, Rq 500 kOhm, Rd 1 kOhm), gain 1.5e5
   * - Dark rate
     - up to 55 GHz (1.3 mA mean into ``in``)
   * - Signal
     - a MIP of 6000 p.e. with a 40 ns decay
   * - Code pins
     - static during a record, driven through 1 kOhm in the benches

Operating figures at the typical corner
---------------------------------------

The figures below come from the whole run of ``signoff run signoff/channel.toml`` on commit f15da7c
on 22 December 2026, with ct_dled extracted.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - One p.e. at ``vo``, delay code 2
     - 0.95 mV (0.85 to 1.34 mV over the corners)
     - timing bench, ``pe_mv``
   * - Direct-path transimpedance R_T
     - 1.24 kOhm
     - cancel bench, ``rt_ohm``
   * - Threshold code for 60 p.e., delay code 2
     - 34 (61.8 p.e.), trip point 60.8 p.e.
     - timing bench
   * - Dark baseline rms at ``vo``, delay code 2
     - 12.7 mV over 50 to 250 ns (about 13 p.e.)
     - dark record of the timing bench (``dark.txt``)
   * - Supply current
     - 5.22 mA
     - power bench, ``ma``
   * - DAC LSB, pedestal
     - 1.00 uA, 12 uA
     - dac bench

Results
-------

The table is written by ``make results`` from the last whole sign-off run. Each row's worst value
and status are the sign-off command's own, over the corners tt, ss_hot, ss_cold and ff_cold, or over
the samples where the row has them. The crossings outside CI are in the crossings document.

.. include:: results.rst

Noise at ss_hot is 7.0 uA^2 (2.65 uA) in the row's own terms at 1.71 V and 7.6 uA^2 (2.77 uA) at
1.89 V. Noise is integrated from 1 MHz to 1 GHz, and the transfer's test current enters at in,
beside the sensor. At 1.71 V the auxiliary pair gives 3.0, the fold sources and load 0.9, the
DLED's devices 2.2 and the TIA 0.3. Supply coupling is largest at ff, 85 C and 1.71 V (1.89 uA),
where the DLED's inverting mirror gives 1.1 uA and the conveyor's fold sources 0.7 uA at the peak,
partly cancelled by the TIA and the common gate's bias source. At tt (1.21 uA) the largest path
is the rest of ct_dled beside its mirror (1.6 uA alone), most of it through the PMOS wells of its
gate switches, which sit on vdd, against the fold sources and the DAC. The design notes give the
budget per source and each path's share.

Behavioural model
-----------------

A continuous-time Verilog-A model of the channel, compiled by OpenVAF, runs the records that are
too long for transistors. It holds the conveyor's input impedance and output pole, the two copies'
gains and gate networks as resistors and capacitors, the inverting mirror's poles, the TIA's
second-order transimpedance, the DAC with its pedestal, and a tanh discriminator with smooth
hysteresis and hold. The model bench takes every parameter from transistor runs of the blocks at
the corner of the run, then plays the cancel bench's dark train on both, and the row
model_agreement compares the two cancellation ratios. It also gives toa_jitter, the spread of a MIP's
firing time over 50 dark records, which is a stretch row that gates nothing. The model omits
headroom, saturation, noise, mismatch and the supply. Its fits, the five-MIP trains, the
false-firing records and the threshold scans are in the behavioural model document.

.. image:: threshold_scan.png

Firing rate in dark against the threshold over the mean baseline, at each delay code, from the
model with the parameters of the typical corner (``make model-scan``).

Logic
-----

ct_ctrl is a combinational decoder of 29 sky130_fd_sc_hd cells, simulated as transistors in every
channel bench. A self-checking testbench compares the RTL and the synthesised netlist with a
reference model over all 512 input vectors, and a reset test starts with every input unknown and
counts unknown outputs once the pins are driven. The kit's OpenROAD flow places and routes it, and
every input-to-select path is timed against a 10 ns virtual clock at the slow and fast Liberty
corners with a 5 % derate. The logic document gives the constraints and the figures.

Curves
------

.. image:: single_cell.png

One cell at 10 ns at each delay code and with the delay path disabled (delay bench, tt).

.. image:: dark_baseline.png

The 55 GHz dark train at delay code 3 and with the delay path disabled (cancel bench, tt).

.. image:: mip.png

One MIP at 150 ns in the dark train at delay code 2 with the threshold at 61.8 p.e. (timing bench,
tt).

.. image:: delay_corners.png

The delay of the delayed copy behind the direct one at each code, each copy at 50 % of its own peak,
at the four sign-off corners (delay bench, extracted ct_dled). Both copies are read at vo: the
direct one with the delay path disabled, the delayed one as that less vo at the code. The dotted
lines are the specification's 0.25 ns for code 0 and 0.45 ns for code 3.

.. image:: core_layout.png

The drawn ct_dled (``layout/picture.py``).

The plots are drawn by ``doc/plots.py`` from the folder of the same run, and the threshold scan by
``doc/threshold_scan.py`` from the model's records.

Limits and what is not shown
----------------------------

The channel is linear up to about 2 mA of input current above the mean dark current. Above that
the delayed copy's NMOS cascode leaves saturation, because it shares vdd less the PMOS diode's Vsg
with its main, and the mirror pair's residual moves ``vo`` (59 mV for 2 mA and 195 mV for 3 mA at
ss_cold). A MIP's peak passes that range for a few ns, and every function and timing row holds with
it. With 3 mA into ``in`` the conveyor's phase margin stays above 45 degrees at the four sign-off
corners and falls below 45 degrees at ff and 85 C, where the loop rings but does not oscillate.

At ff and 85 C, which the specification's ranges allow but the sign-off corners do not hold, code 0
of the delay reads 0.34 to 0.39 ns on the extracted core against 0.25 ns (crossings document).

The benches drive every code pin from an ideal level through 1 kOhm and hold it for the whole run,
so no pin edge occurs during a record; the response of the channel to a code change is not
simulated. Every bias derives from ``ibias``, so only the mean loop has a start-up. Its integrator
takes tens of us to settle after power-up (``make loop-startup``, design notes), far longer than a
record, so every bench starts from the operating point at the train's mean and the rows
``start_*`` check that each record starts within 5 % of it.

Only ct_dled is drawn. The other blocks are schematics with junction areas and estimated wire
loads, and the logic in the channel benches is the synthesised netlist, not the flow's routed one.
Mismatch is simulated at the typical corner only, in the rows that carry samples. Noise comes from
``.noise`` alone, because the devices are silent in a transient, so the timing records carry the
sensor's dark and MIP trains but no device noise. The stretch row toa_jitter (30 ps) is missed on
the model by 5 to 9.3 times, because the dark baseline of about 13 p.e. rms meets a MIP edge
of finite slope at the 60 p.e. threshold. The timing bench gives the same limit on transistors as
its dark-count jitter (``jitter_ps``, the dark record's rms at ``vo`` over the MIP's slope at the
trip point), a figure that gates nothing: 150 ps at tt, 244 ps at ss_hot, 145 ps at ss_cold, 109 ps
at ff_cold. A second MIP 50 ns after a first is not reliably timed: at tt it can be missed.
