Behavioural model
=================

The behavioural model of the channel is continuous-time Verilog-A in ``model/coast_tick.va``, one
module a block, compiled by OpenVAF into ``build/model/coast_tick.osdi`` (``make model``).
``model/coast_tick_model.spice`` wires the five modules into the subcircuit ``coast_tick_model``
with the ports ``in``, ``hit`` and ``vss`` and the pin settings ``dly``, ``en`` and ``thr`` as
parameters. Decks load the library with ``pre_osdi`` and define the five ``.model`` cards with the
parameters of one corner. The model is driven by the bench SiPM and the same trains as the
transistors.

Every state of the model is a node voltage. Currents are carried in units of 1 mA, so that 1 mA
reads as 1 V and the simulator's voltage tolerance resolves nanoamperes. The model uses ``ddt``,
``tanh`` and ordinary arithmetic only. No event, delay or timer operator is used, because OpenVAF
compiles them and gives wrong results.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Module
     - Equations
     - Parameters
   * - ``ct_conveyor_va``
     - The input admittance is s c_in + g_cg + 1 / (r_in + s l_in): the regulation loop, the common
       gate's own transconductance and the node capacitance of ``in``. The output current is the
       whole input current through a second-order low pass, plus the common-gate bias current.
     - v_in, r_in, l_in, g_cg, c_in, gain, f_out, q_out, i_bias
   * - ``ct_mean_va``
     - The sink takes i_sink, its departure from that value following a first-order loop of time
       constant tau_loop that holds the diode's current (computed with the DLED card's beta and
       v_t) at i_standing, so that a record that starts at the dark mean starts with the loop at
       rest. A conductance g_sink and a capacitance c_out sit at ``iout``. The shunt adds
       i_knee times softplus((V(iout) - V(in) + v_knee) / v_slope) raised to power.
     - i_standing, i_sink, tau_loop, g_sink, c_out, i_knee, v_knee, v_slope, power
   * - ``ct_dled_va``
     - The input diode follows a square law (beta, v_t) with a gate capacitance. The direct gate
       ``gdd`` is fed through r_direct onto c_direct, and the delayed gate ``gdl`` through r_gate
       onto the code's tap capacitance. With the delay path disabled ``gdl`` follows the gate with
       the time constant tau_off. Each copy is k times the square law of its gate. The delayed
       copy passes the inverting mirror's two equal poles (tau_mirror), and the difference of the
       copies passes the output pole tau_out into ``sum``.
     - beta, v_t, c_gate, r_direct, c_direct, r_gate, c_tap0 to c_tap3, tau_off, k_direct,
       k_delayed, tau_mirror, tau_out, i_offset
   * - ``ct_tia_va``
     - ``sum`` is held at v_sum through r_sum, and the current into it reaches ``vo`` through a
       second-order transimpedance of r_t at DC. ``vbl`` is a fixed level.
     - v_sum, r_sum, r_t, f_t, q_t, v_out, v_bl
   * - ``ct_dac_va``
     - The DAC sources code times i_lsb into ``sum`` and the pedestal sinks i_pedestal.
     - i_lsb, i_pedestal
   * - ``ct_disc_va``
     - A state s follows tau ds/dt = (1 + tanh(x / v_width)) / 2 - s, with x the input ``vo``
       less ``vbl`` less the trip point, plus v_hyst while the state is high and its hold has not
       run out. The hold is a ramp that reaches 1 t_hold after the state rose and resets when it
       falls. ``hit`` is vdd times s.
     - v_trip, v_hyst, v_width, tau, t_hold

The widths of the smooth steps inside the discriminator (0.03 of the state, 0.02 of the hold ramp)
and the 10 mV rounding of the square law at its threshold belong to the formulation, not to the
circuit.

Parameters from block runs
--------------------------

The model bench (``python3 -m ct.model``, bench ``model`` of ``signoff/channel.toml``) takes every
parameter from transistor runs of the blocks at the corner of the run, through the kit header and
cell netlists that signoff supplies. ct_dled is the extracted core, as in every channel bench.
Each block run has its neighbours as source and load.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Run
     - Circuit
     - Parameters and method
   * - conveyor
     - ct_bias, ct_conveyor with the mean dark current (1.328 mA) into ``in``, ct_mean and ct_dled
       each through a sense source, and ct_tia, AC from 100 kHz to 3 GHz
     - i_bias and v_in from the operating point. r_in, l_in, g_cg and c_in fitted to Zin from 1 MHz
       to 300 MHz, relative error. gain, f_out and q_out fitted to the output current per input
       current from 1 MHz to 300 MHz, because the conveyor has an input resonance near 500 MHz that
       the model's form cannot follow and above which the sensor's capacitance takes nearly all
       the current. i_standing is the DC current into ct_dled, i_sink that into ct_mean less the
       shunt's, and the admittance into ct_mean from 100 kHz to 300 MHz gives the loop's rate,
       g_sink and c_out; tau_loop is the model diode's conductance over the rate.
   * - shunt
     - ct_mean alone with ``in`` held at its operating point and ``iout`` swept from 0.1 V below to
       0.45 V above its own
     - i_knee, v_knee, v_slope and power fitted to the shunt's and its sense device's currents,
       read from the devices, because the sink beside them rails in the sweep
   * - dled
     - ct_bias, ct_dled fed by a current source at the standing current, ct_tia on
       ``sum``, selects through 1 kOhm. AC from 10 kHz to 3 GHz with the path disabled and at each
       code, then a DC sweep of the input current at code 2
     - beta and v_t from the line through the square root of the current within 25 % of the
       operating point. k_delayed - k_direct is the code-2 transfer at 10 kHz. The other network
       parameters are fitted to all five transfers into ``sum`` and gate impedances at once, from
       10 kHz to 1.2 GHz. i_offset is the DC current into ``sum`` less the copies' difference.
   * - tia
     - ct_bias, ct_dled and ct_dac (code 32, through ct_ctrl) on ``sum`` through a sense source,
       ct_tia, ct_disc as the load of ``vo``, AC current into the TIA's own pin
     - r_t and r_sum at 100 kHz, f_t and q_t fitted from 1 MHz to 1.5 GHz. v_out and v_sum are
       the operating point carried back to no current into the pin, v_bl its ``vbl``.
   * - dac
     - ct_bias, ct_ctrl, ct_dac into ct_tia through a sense source, every code
     - i_lsb and i_pedestal from the straight line through the 64 currents
   * - disc
     - ct_bias, ct_disc with the kit buffer and 20 fF on ``hit``, input from a source on ``vbl``
     - v_trip on a 2 us ramp (the timing bench's trip run). v_hyst from the release on falling
       ramps of 2 and 4 mV/ns, extrapolated to a slope of zero. t_hold from the firing to the fall
       of the internal ``hyst``. tau and v_width from the delays at 2 and 10 mV of overdrive, which
       the state equation gives in closed form.

Agreement with the transistors
------------------------------

After the block runs the bench plays the dark train of the cancel bench (seed 5501) on the whole
channel as transistors and on the model, each at delay code 3 and with the delay path disabled. The
ratio is the standard deviation of ``vo`` from 50 to 250 ns at code 3 over that with the path
disabled, and ``agree_pct`` is 100 times the difference of the model's and the transistors' ratios
over the transistors' ratio.

The bench then sets a threshold 60 p.e. above the mean baseline at delay code 2 from the model
alone. The p.e. is the rise of ``vo`` after one cell, the baseline the mean of a dark run, and the
code the lowest at or above 60 p.e. It plays 50 dark records (seeds 7001 to 7050) with one MIP of
the mean shape at 150 ns, its 6000 p.e. as a smooth exponential current of 40 ns with no photon
noise. ``toa_rms_ps`` is the rms spread of the first firing after 150 ns over the 50 records.

``signoff run signoff/channel.toml`` on commit f15da7c (ct_dled extracted) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model ratio
     - Transistor ratio
     - agree_pct (%)
     - p.e. (mV)
     - Code (p.e.)
     - toa mean (ns)
     - toa_rms_ps
   * - tt
     - 0.2976
     - 0.2878
     - 3.41
     - 0.941
     - 34 (62.4)
     - 3.86
     - 202
   * - ss_hot
     - 0.3099
     - 0.2966
     - 4.48
     - 0.898
     - 27 (62.6)
     - 4.51
     - 279
   * - ss_cold
     - 0.3535
     - 0.3407
     - 3.78
     - 1.331
     - 43 (60.5)
     - 4.09
     - 203
   * - ff_cold
     - 0.2747
     - 0.2631
     - 4.41
     - 0.850
     - 39 (60.2)
     - 3.22
     - 149

The row model_agreement (at most 15 %) is met at every corner. The stretch row toa_jitter (at most
30 ps) is missed by 5 to 9.3 times. A run takes a few minutes a corner, most of it the two
transistor records.

The bench prints each parameter as ``param_NAME`` in SI units and the rms error of each fit
(``input_fit_rms`` and ``tia_fit_rms`` relative, ``conveyor_fit_rms`` and ``dled_fit_rms`` in
amperes per ampere, ``mean_fit_rms`` and ``shunt_fit_rms`` relative), and ``start_pct``, the
transistor records' start against the operating point at the train's mean.

Long records
------------

The records too long for CI are make targets that run the model alone. They read the parameters
that the model bench writes into its run folder (``model_parameters.json``), by default those of
the last ``signoff sim signoff/channel.toml model --corner tt``, or the file given as
``MODEL_PARAMETERS``. Each first finds the p.e., the mean baseline and the code for 60 p.e. at each
delay code from the model, as the model bench does. Results go to ``build/records/NAME.json``.

The figures below come from the parameters of the model bench's tt run on commit b08de08, before
the mean loop and the half-size DLED, and were not run again after that revision. The records of
the current model need ``make model-trains``, ``make model-false`` and ``make model-scan`` on the
parameters of a new tt run.

Five-MIP trains
~~~~~~~~~~~~~~~

``make model-trains`` plays records of 600 ns with five MIPs at 50, 150, 250, 350 and 450 ns, each
with its photon statistics, over the dark background, at every delay code with the threshold at
60 p.e. A MIP counts as detected by a firing within 5 ns of its start. 40 seeds (dark seeds 8101 to
8140, MIP seeds 9101 to 9140) were run.

.. list-table::
   :header-rows: 1

   * - Delay code
     - Code (p.e.)
     - Records with exactly five firings, each on time
     - Missed MIPs
     - Other firings
     - toa mean (ns)
     - toa rms (ps)
   * - 0
     - 10 (62.9)
     - 40 of 40
     - 0
     - 0
     - 3.53
     - 289
   * - 1
     - 17 (62.6)
     - 40 of 40
     - 0
     - 0
     - 3.61
     - 190
   * - 2
     - 25 (61.9)
     - 40 of 40
     - 0
     - 0
     - 3.77
     - 188
   * - 3
     - 28 (61.1)
     - 40 of 40
     - 0
     - 0
     - 3.82
     - 194

False firing
~~~~~~~~~~~~

``make model-false`` plays dark records of 25 us (seeds 8201 to 8208, 200 us in all) at delay code
2, with DAC codes at the first threshold at or above 10, 20, 30, 40, 50, 60 and 70 p.e. over the
mean baseline. Every firing counts, and the rate is the count over the 200 us.

.. list-table::
   :header-rows: 1

   * - DAC code
     - Threshold (p.e.)
     - Firings
     - Rate (kHz)
   * - 9
     - 12.0
     - 4385
     - 2.192e+04
   * - 12
     - 21.4
     - 3835
     - 1.918e+04
   * - 15
     - 30.7
     - 1622
     - 8110
   * - 18
     - 40.1
     - 361
     - 1805
   * - 22
     - 52.5
     - 16
     - 80
   * - 25
     - 61.9
     - 1
     - 5
   * - 28
     - 71.3
     - 1
     - 5

At the 60 p.e. of the timing row the model fired once in 200 us of dark, about 5 kHz. The firing at
71 p.e. is the same pile-up (seed 8207 at 8.344 us, 0.7 ns later), and 200 us resolves no lower
rate.

Threshold scan
~~~~~~~~~~~~~~

``make model-scan`` plays dark records of 2 us (seeds 8301 to 8304, 8 us in all) at every DAC code
and every delay code, and counts every firing. Each code's threshold in p.e. over the mean baseline
follows from the model's p.e., its baseline at code 32 and the DAC step. The target also draws
the picture below with ``doc/threshold_scan.py``, where a code with no firing stands on the floor
of the axis.

.. image:: threshold_scan.png
   :width: 80 %

.. list-table::
   :header-rows: 1

   * - Delay code
     - p.e. (mV)
     - DAC codes span (p.e.)
     - Highest rate (MHz)
     - Lowest threshold with no firing (p.e.)
   * - 0
     - 0.191
     - -72 to 778
     - 13.5
     - 76
   * - 1
     - 0.482
     - -28 to 308
     - 20.9
     - 63
   * - 2
     - 0.824
     - -16 to 180
     - 22.9
     - 68
   * - 3
     - 0.963
     - -14 to 155
     - 24.8
     - 69

Near the baseline the rate is limited to about 25 MHz by the hold of about 32 ns and the release
after it. Below the baseline ``hit`` stays high for most of a record and fires again only when the
baseline dips under the threshold, so the rate falls again (delay code 0, where one code is 13.5
p.e.). Above 50 p.e. the firings that remain all come from one pile-up of seed 8302 near 1.530 us,
which crosses up to 57 p.e. at delay code 1 and 66 p.e. at code 3.

What the model leaves out
-------------------------

The model is linear apart from the diode's square law, the shunt's knee and the discriminator. It
has no headroom limits, so the mirror pair's residual above about 1 mA of extra input current, the
conveyor's clamp and the TIA's output range at a MIP's peak are not modelled (see the design notes
on the mirror pair's headroom). After a MIP the transistors' ``vo`` therefore stays above ``vbl``
longer than the model's. The mean loop's integrator has a finite DC gain (a pole near 70 Hz) that
the model leaves out, as it leaves out the dynamics of the shunt's gate. Firings are read at
0.7 vdd on ``hit``, whose rise the model gives with tau, so the model's mean firing time reads
later than the transistors' while its spread is not affected. It has no noise sources, no mismatch and no supply dependence, and its
parameters are those of one corner with the nominal devices. The model's cancellation ratio has
been compared with the transistors on the one dark train of the cancel bench only.
