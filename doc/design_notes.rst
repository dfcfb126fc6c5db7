Design notes
============

Each note records a failure met while the first cut was designed, its cause and its fix. The runs
named are the sizing scripts and the benches at the corner given.

Inverting mirror gain error of 6 %
----------------------------------

The first inverting mirror was a wide-swing cascode of pfet_01v8_lvt at L = 0.35, with the input
cascode's well on vdd. At tt its output carried 756 uA against 712 uA at its input, a 6 % gain error
and about 50 uA of residual current at ``sum``. The input cascode had a body effect that the output
cascode (well on its own source) had not, and at L = 0.35 the drain-induced barrier lowering moved
both cascodes' Vsg with their different Vsd. The fix is a plain diode at the input, an output
cascode biased by a replica stack of a main and a cascode device at the same density, and L = 0.5
for all four. The residual at tt fell to 6.5 uA (0.9 %), which the DAC pedestal covers.

Mirror gain error at MIP currents
---------------------------------

After the first fix the inverting mirror's output cascode took its gate from a replica biased at
the nominal current. Above it, the output main's Vsd fell while the diode's rose, so the delayed
copy lost 5 to 7 % of gain against the direct one. At delay code 2 a MIP then held ``vo`` 150 to
190 mV above the baseline for 70 ns after its peak, and at delay code 0 the first of two MIPs
100 ns apart kept ``vo`` above ``vbl`` until the second, which gave one firing instead of two. A DC
sweep of the input current with the delay path enabled, which should leave ``vo`` where it is,
moved it by 93 mV for each mA. The mirror is now a wide-swing cascode on both sides, every cascode
well on its own source, the mains at gm/ID 6 so that they keep 0.4 V of Vsd, and the NMOS cascodes
three times wider so that their Vgs rises less with the current. The sweep now moves ``vo`` by
48 mV at most up to 3.5 mA, and two MIPs at code 0 give two firings at tt. Above about 3.5 mA the
conveyor's common gate and the inverting mirror's diode run out of headroom, which the MIP's
peak reaches for a few ns.

Pedestal below the residual
---------------------------

With the wide-swing inverting mirror the residual of the mirror pair turned into about 3.6 uA
into ``sum`` at tt, and the 2.5 uA pedestal left the baseline at DAC code 0 already 10.8 mV below
``vbl``. At delay code 0, where one p.e. is 0.13 mV, no code then reached a threshold under
82 p.e. The pedestal is now 6.5 uA.

Code 0 p.e. taken from the wrong lobe
-------------------------------------

The single-cell response at delay code 0 is a short positive lobe and a longer negative one, and
the first timing command took the p.e. from the larger excursion, which was negative, and stopped.
The discriminator fires on the positive lobe, so the p.e. is now the largest rise above the
baseline after the cell.

Code 0 delay of 0.61 ns
-----------------------

The first delay network was a three-section RC ladder tapped into the delayed gate. Code 0 read
0.61 ns against the 0.25 ns limit and code 1 added 0.92 ns, because every tap loaded the ladder's
first node with the rest of the ladder, and the inverting mirror added its own lag to the delayed
copy only. The delayed gate now has one switch and resistor and a switched capacitor for each code,
and the direct gate has the same switch and resistor and a capacitor that stands for the mirror's
lag. The capacitors come from the delay table of ``sizing/size_dled.py``.

Gate resistors as a noise source
--------------------------------

With 4 um switches and 1 kOhm resistors in the two gate paths, the noise bench at ss_hot read
5.9 uA, and the switches and resistors were five of the ten largest contributors: their thermal
noise at a gate is turned into current by the 4 mS of the mirror outputs. Switches four times wider,
resistors four times wider and capacitors about four times larger keep the delays and brought the
figure to 5.1 uA.

Auxiliary amplifier noise and supply coupling
---------------------------------------------

The auxiliary pair at 0.45 mA a side gave 3.9 uA of the noise figure at ss_hot on its own. Doubling
its current (0.9 mA a side, compensation capacitor scaled with it) brought the total to 4.2 uA and
the conveyor's share to 3.0 uA, for about 1.6 mW. The mirror load of the pair also couples the
supply into the common gate's gate: 20 mV on vdd reads 13 to 15 uA at the input, against the 2 uA
limit. Longer load devices (L = 1) changed it by less than 10 %, so the coupling is not the loads'
output conductance alone. Both rows stay open.

Transient time of the threshold DAC
-----------------------------------

With every unit current source of the DAC as its own instance (96 devices), a 250 ns record of the
channel took about 2.9 minutes on one thread, of which the DAC took about a third. Each DAC cell's
source is now one device of the cell's total width in as many fingers, which spreads by mismatch as
that many units do, and the record took about 2.1 minutes.

The rest of the time went into the train. As a pwl source its 12,500 corners are breakpoints, and
ngspice took about 4.4 time points for each. The trains are now played by XSPICE filesource, which
sets no breakpoints, with the step capped at the 20 ps bin. On the MIP record at tt this moved
``vo`` by at most 0.26 mV (0.3 p.e.) and the firing by 0.2 ps against the pwl form, and the record
with the logic's transistors takes 47 s on one thread.

Delayed copy leading at code 0
-------------------------------

The direct gate's stand-in for the inverting mirror's lag was a 0.35 pF MIM behind the same
transmission gate and resistor as the delayed gate. At ss_cold the delay bench read -0.084 ns at
code 0, so the delayed copy led the direct one and a cell's response began with its negative lobe.
Runs with the stand-in removed showed why. The mirror's own lag moved only from 0.26 to 0.39 ns over
the corners, while the stand-in's share moved from 0.10 ns (ff_cold) to 0.41 ns (ss_cold). At
ss_cold and 1.71 V the gate's NMOS has about 0.1 V of overdrive, so the switch resistance, and with
it the stand-in, grows where the mirror is fastest.

Each gate's PMOS (lvt) was made four times wider (64 um; 128 um since the note on noise over the
supply), so the switch resistance is small beside the resistor and follows the PMOS mobility, and
the stand-in was 0.29 pF (12 um square). With the tap capacitors of the next note, the delay bench
(``signoff sim signoff/channel.toml delay``, schematic) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - d0 (ns)
     - d1 (ns)
     - d2 (ns)
     - d3 (ns)
   * - tt
     - 0.187
     - 0.444
     - 0.690
     - 0.779
   * - ss_hot
     - 0.178
     - 0.535
     - 0.848
     - 0.956
   * - ss_cold
     - 0.077
     - 0.431
     - 0.695
     - 0.780
   * - ff_cold
     - 0.189
     - 0.360
     - 0.540
     - 0.607

The project row delay_lead holds code 0 at 20 ps or more at every corner. The same change took the
two-MIP record at code 0 (function_code0) from four firings to two at ss_cold, because the negative
first lobe of each dark cell at code 0 had been the cause there too, and the cancellation ratio at
ss_cold from 0.39 to 0.26 with the tap capacitors of that time.

At the fast and hot crossings the mirror's lag still grows faster than the stand-in: code 0 read
0.335 ns at ff, 85 C, 1.71 V with low resistors and capacitors, and 0.277 ns at ff, 85 C, 1.89 V with
high ones, against the 0.25 ns of delay_lowest. Two ways to make the stand-in follow the transistors
were tried and not kept. An NMOS gate capacitor in moderate inversion in place of the MIM moved code
0 by less than 15 ps at any corner. PMOS mirror devices at L = 0.35 (width scaled to keep gm/ID)
halve the lag and put code 0 between 0.10 and 0.22 ns at every corner and crossing, but the
cascodes' drain-induced barrier lowering, with ``pd`` and ``sum`` at different voltages, moved the
code-0 baseline to -196 mV at ff, 85 C, 1.89 V with high resistors and capacitors (-68 mV at L =
0.5), which no threshold code can span. With only the mains at L = 0.35 the cascodes' own pole
kept code 0 at 0.277 ns at ff, 85 C, 1.71 V. That crossing stays listed in signoff/pending.

Delay taps set by the noise row
-------------------------------

The noise row divides the output noise by the peak of the code-2 transfer, and that peak grows
with the code-2 delay, because the cancelled response keeps more of each pulse. With the
first-cut front end at ss_hot (noise bench, schematic) the figure read 4.57 uA with code 2 at
0.55 ns at tt, 4.07 uA at 0.66 ns and 3.76 uA at 0.74 ns. The code-3 delay sets the cancellation
ratio, which grows with it: code 3 at 0.87 ns at tt gave 0.40 at ss_cold, against 0.26 at 0.75 ns.
The taps then put code 2 at 0.69 ns and code 3 just above it at 0.78 ns at tt (MIMs of 20, 32 and
37 um square), which gave 3.93 uA of noise at ss_hot and a cancellation ratio of 0.33 at ss_cold
(0.34 at most over the ten mismatch samples), with code 1 at 0.44 ns. The same capacitors behind
the longer gate resistors of the note on noise over the supply put codes 1 to 3 at 0.57, 0.89 and
0.99 ns at tt (``signoff run signoff/channel.toml`` on commit f15da7c).

Mirror pair headroom at MIP currents
------------------------------------

A DC sweep of extra input current on top of the dark current, with the delay path enabled at code
2, moves ``vo`` against ``vbl`` by the mirror pair's residual. At ss_cold (schematic, with the
code-0 fix above) it moved by 7 mV for 1 mA, 59 mV for 2 mA and 195 mV for 3 mA. The cause is the
stack of the delayed copy. The PMOS diode's gate ``pd`` is also the drain of the delayed copy's NMOS
cascode, so that cascode and its main share vdd less the PMOS diode's Vsg. At 1.71 V and -30 C
``pd`` starts at 0.80 V and falls to 0.60 V at 2 mA more, while the NMOS mains' own drains sit at
0.23 V. The delayed cascode then leaves saturation and the delayed copy falls behind the direct one,
whose cascode drain is held at 0.71 V by the TIA.

A cascode bias taken from the mirror's gate was tried for the PMOS side (an lvt NMOS follower off
``pd``, then also an lvt PMOS follower back up), and was not kept. The single follower shifted by
0.63 V and left the diode side's cascode in triode at tt. With the pair, the two thresholds moved
apart by 0.2 V between tt and ss_cold, so ``vcp`` sat above ``pd`` there and the PMOS mains went into
triode. A cascode bias cannot make room that the stack does not have. A PMOS diode of lower Vsg
(twice the width) would, but it raises the noise of the mains on ``sum`` and the mirror's lag, which
the noise row and the code-0 delay at the hot crossings cannot spare. The residual stays below the
dark baseline's own spread for the first 1 mA, so a MIP's tail no longer decides a firing at any
corner (function_code0 gives two firings at every corner), and the channel is specified for
linear operation up to about 2 mA above the mean dark current.

Hysteresis hold and input capacitance at the crossings
------------------------------------------------------

The first hold timer discharged 0.8 pF through 24 kOhm of res_high_po, with a keeper that lifted
its end level. The disc bench read 26.2 to 39.1 ns over the corners but 19.7 to 79.6 ns at the
crossings, because the kit's resistor and capacitor corners move the RC product by 1.8 to 1 and
the keeper's current stretched the fast corners further. The timer is now precharged to vdd and
discharged by 10 uA mirrored from ``vbn``, so the hold is C times the inverter's swing over a
current set by ``ibias``. With a MIM capacitor the hold read 25.2 to 39.2 ns over the corners and
crossings, since that capacitor moves by about 12 % either way with the cap corner. An nfet gate,
which stays in inversion over the whole ramp, reads 28.6 to 35.1 ns (disc bench, every corner and
crossing, ``signoff sim crossings/crossings.toml disc --corner NAME``).

The input pair of 82 by 0.35 um read 55.1 fF at ff, 85 C and 1.71 V against the 50 fF limit.
At 70 um it read 48.8 fF there, too close to the limit, so the pair is now 60 um wide and reads
43.3 fF at that crossing and 35.8 fF at tt. The smaller pair raised the hysteresis from 35.9 to
38.8 mV at tt, so the hysteresis source went from 33 to 30.5 um and gives 35.8 mV again. The trip
point's mismatch sigma rose from 3.08 to 3.50 p.e. (offset bench, 10 samples at tt), within the
5 p.e. of the row disc_offset, and disc_delay stays at 1.06 ns at tt and 1.28 ns at ss_hot.

Threshold code under mismatch
-----------------------------

The row function_mismatch runs the timing bench on 10 fixed-seed mismatch samples at tt. Every
sample gave one firing, 2.69 to 2.90 ns after the MIP started, but the threshold code that reaches
60 p.e. spread from 0 to 51 (16 without mismatch). In one sample code 0 already gave 77.3 p.e., so
the mirror pair's residual under mismatch can move the baseline further than the pedestal allows
for, and timing_threshold would miss there. No row judges the threshold under mismatch yet
(``signoff sim signoff/channel.toml timing --corner tt``).

Layout of the DLED core
-----------------------

ct_dled is drawn by ``layout/core.py`` with gdstk, and ``make layout`` writes
``build/layout/ct_dled.gds``. The script reads every device's size and nets from
``cells/ct_dled.spice`` and holds only the placement, so a resized device reaches the layout at the
next build, and a device that the placement does not name stops the script. The estimated wire
capacitors were removed from the schematic when the core was drawn.

.. image:: core_layout.png
   :width: 60 %

The picture is drawn from the GDS by ``klayout -zz -r layout/picture.py``.

The transistors stand in six rows of diffusion islands, from the bottom: the mirror pair's main
devices, their cascodes, the inverting mirror's main devices, its cascodes, the NMOS bias devices
and switches, and the PMOS bias devices and switches. An island holds all fingers of one device
that share a gate. Since the revision that halved the core, each island holds one 10 um finger (5 um for the
inverting mirror's cascodes), and the islands follow the orders below (a dash is a dummy with every terminal
on the row's body net, which LVS drops).

.. list-table::
   :header-rows: 1

   * - Row
     - Devices (letter)
     - Order
   * - 1
     - xmd (D), xmo (O), xml (L)
     - ``-DOLDDLOD-``
   * - 2
     - xmcd (D), xmco (O), xmcl (L)
     - ``-DODLDODLDODLLDODLDODLDOD-``
   * - 3
     - xmp (P), xmq (Q)
     - ``-PQPQPQQPQPQP-``
   * - 4
     - xmcp (P), xmcq (Q)
     - four wells, ``-PPPPPP``, ``QQQQQQ``, ``QQQQQQ``, ``PPPPPP-``

The diode and the direct and delayed copies share one centroid in rows 1 and 2, and the inverting
mirror's mains share one in row 3. Each PMOS cascode sits in a well on its own source, so row 4 is
common-centroid by wells.

Every row has its substrate or well tap in li right above the diffusion, within 15 um of every
diffusion. Sources and drains rise in met1 across the tap to met2 rails above it, and gates drop to
met2 rails below. Each net has one vertical met3 trunk right of the rows, and every rail ends on its
trunk through a via2. The resistors stand above the rows. The 478 um resistor of the disabled path
is 16 segments of 29.875 um joined in met1, which LVS merges into one. The MIM capacitors form one
column right of the trunks. Both plates leave on met4 stubs (the bottom plate through via3 on a met3
tab) that end on their trunks through via3. The ports are labelled in met3 on their trunks.

Sign-off of the drawn core
--------------------------

On the core before the revision, ``signoff run signoff/core.toml --only drc,lvs,pex`` gave the
figures below. The revised core passes the same checks in the whole sign-off run (results table).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout deck and Magic)
     - no violation
   * - LVS
     - 34 devices and 11 ports match
   * - area
     - 30981 um2
   * - wiring capacitance, coupling included
     - 1944 fF

The extracted capacitance of the nodes that set the delays is summed below over every neighbour.
The capacitance between ``gdl`` and the tap capacitors' bottom plates is mostly Magic's count of
met4 over the MIMs, described under the next heading.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
     - Largest neighbours (fF)
   * - gdl
     - 511
     - 40
     - nbig 180, nc3 117, nc2 88
   * - gdd
     - 77
     - 35
     - gdl 28, iin 6, pd_s 2
   * - pd
     - 135
     - 11
     - pd_m 40, pd_s 29, vdd 21
   * - sum
     - 94
     - 5
     - ps_out 35, sum_s 27, vcp 9
   * - iin
     - 193
     - 30
     - iin_s 48, rl 36, rd 35
   * - nc3
     - 181
     - 39
     - gdl 117, nbig 10, nc2 8
   * - nbig
     - 236
     - 40
     - gdl 180, nc3 10, vcp_d 2

The rows on the extracted core come from ``signoff sim signoff/channel.toml delay`` and ``signoff
sim signoff/channel.toml cancel`` at commit fbcee57. The last line is the spread of
cancellation_mismatch over its 10 samples at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - d0 (ns)
     - d1 (ns)
     - d2 (ns)
     - d3 (ns)
     - step_min (ns)
     - cancellation
   * - tt
     - 0.242
     - 0.500
     - 0.745
     - 0.835
     - 0.090
     - 0.264
   * - ss_hot
     - 0.242
     - 0.601
     - 0.917
     - 1.029
     - 0.112
     - 0.295
   * - ss_cold
     - 0.141
     - 0.486
     - 0.751
     - 0.841
     - 0.090
     - 0.343
   * - ff_cold
     - 0.234
     - 0.408
     - 0.585
     - 0.653
     - 0.067
     - 0.238
   * - tt, 10 samples
     -
     -
     -
     -
     -
     - 0.254 to 0.266

The core's own row core_delay (``signoff run signoff/core.toml --only spec``, same commit) reads
the d3 column above, 0.653 ns at the least (ff_cold).

Code 0 on the extracted core
----------------------------

The drawn core reads 0.242 ns at code 0 at tt, against 0.187 ns on the schematic with the
estimated wire loads (under Delayed copy leading at code 0) and 0.174 ns on the schematic with none. The same bench was run on the
extracted netlist with the capacitors of one group of nets taken out by hand (tt):

.. list-table::
   :header-rows: 1

   * - Capacitors taken out
     - d0 (ns)
   * - none
     - 0.242
   * - nc1 to nc3 and nbig to vss
     - 0.197
   * - gdl to vss
     - 0.227
   * - every one on pd, pd_m, pd_s and ps_out
     - 0.203
   * - every one on gdd and rd
     - 0.259

At code 0 every tap switch is open, so ``gdl`` carries each tap capacitor in series with its bottom
plate's capacitance to the substrate, 15 fF (nc1), 28 fF (nc2), 39 fF (nc3) and 40 fF (nbig). The
20 fF estimate on ``gdl`` held none of it. That capacitance comes with a MIM on met3, and the other
orientation would put it on ``gdl`` directly. The mirror's gate ``pd`` carries about 100 fF more than
its estimate, mostly between the source and drain strips of the cascode fingers. The direct gate's
own wiring slows the direct copy and so shortens code 0. Every row still holds, with 8 ps to spare
on delay_lowest at tt and ss_hot. The stand-in on the direct gate was then re-centred on the
extracted core (12 to 14.5 um square, 0.42 pF), which put code 0 at 0.189 ns (tt), 0.167 ns
(ss_hot), 0.066 ns (ss_cold) and 0.200 ns (ff_cold) in the delay bench on the extracted core.

Note that Magic counts met4 over the MIM's capm as met4-to-met3 wiring in addition to the MIM
device (182 fF between ``gdl`` and ``nbig``, 119 fF between ``gdl`` and ``nc3``), about 4 % of each
capacitor. The top plate shields met3 from met4, so the real capacitance is the MIM's alone. This
adds about 4 % to the tap capacitors in every extracted run, and taking it out moved code 0 by less
than 1 ps.

Layout failures
---------------

The first LVS run found xmcp and xmcq at twice their width, because the script shared each
device's fingers out over the islands of one well instead of all four. The first drawing also
failed DRC in three places. The four PMOS cascode wells stood 1.2 um apart, under
the 1.27 um well spacing, and were moved to 1.5 um. Each gate bar's poly enclosed its contacts by
0.075 um on one side, under the 0.08 um that a contact on a narrow bar needs in one direction, so
the bar is now 0.34 um tall. The taps ran above the rails, up to 16.8 um from the far end of a 10 um
finger, and Magic's latch-up rules (LU.2, LU.3) allow 15 um. The taps now run right above the
diffusion in li, and the metal strips cross them.

Supply coupling through the auxiliary amplifier
-----------------------------------------------

The supply bench read 14.2 uA at tt. To find the paths, the channel was run in an AC analysis from
vdd, and the steady response to the bench's square (20 mV, 40 MHz, 1 ns edges) was rebuilt from its
harmonics up to 8 GHz. This gave 14.5 uA for the whole channel. Each group of devices was then moved
alone to a quiet copy of vdd, and its share is the fall of the peak that this caused. A group that
uses ``vbp`` was moved together with a quiet copy of ``vbp``, because ``vbp`` follows vdd and a split
that leaves one of its users on the moving supply reads a large false coupling. Shares do not add,
since the paths partly cancel. These analyses were decks run outside the repository on the schematic
at tt on 20 December 2026, the last column after the DLED's code-0 fix. The bench figures come from
``signoff sim signoff/channel.toml supply`` at the corner named.

.. list-table::
   :header-rows: 1

   * - Path
     - Share with the first-cut conveyor
     - Share with the folded amplifier
   * - conveyor, through ``g`` and ``in``
     - 8.4 uA (mirror load of the auxiliary pair)
     - 0.9 uA (fold sources and common-gate bias, with the DLED's mirror quiet)
   * - inverting mirror of the DLED and its ``vcp`` bias
     - 1.4 uA alone, 5.8 uA once the conveyor is quiet
     - 3.1 uA
   * - TIA
     - 0 (quiet, it raised the peak by 0.15 uA)
     - 0.4 uA
   * - DAC with its ``vbp``
     - not run
     - 0.4 uA
   * - discriminator with its ``vbp``
     - not run
     - under 0.05 uA
   * - whole channel, rebuilt from AC
     - 14.5 uA
     - 5.5 uA (5.5 uA on the supply bench)

In the first cut the auxiliary pair had a PMOS mirror load. Its diode side ``dm`` follows vdd, but
its output ``g`` does not, so the output device's drain junction and gate-drain overlap (about
0.17 pF for its 280 um) carry C dV/dt into ``g``, and nothing on the diode side matches it. ``g``
moved 4.8 mV, ``in`` 1.4 mV, and the sensor's 73 pF drew 40 uA through the conveyor, of which the
cancellation passed 11 uA to ``sum``. The pair's drain on ``dm`` also coupled the supply into ``vri``
through its gate-drain capacitance. The earlier attempts (longer loads, a larger compensation
capacitor) could not change this, because the fault is the node that follows vdd, not its size.

The auxiliary amplifier is now a folded cascode, so that ``g`` is held against vss. The NMOS pair
folds into PMOS sources, and PMOS cascodes carry the difference down to an NMOS mirror. The cascode
gates sit on ``vcf``, a level about 0.1 V above ``g`` that a MIM capacitor holds to vss, and each
cascode well is on its own fold node. Every device on ``g`` then has its other terminals on quiet
nodes, and the pair's drains no longer follow vdd. The fold sources take their gate from a diode
decoupled to vdd, and what they inject reaches ``g`` from both halves, one of them through the mirror,
so that it cancels. The cancellation holds up to about 100 MHz. Above that the mirrored half lags,
the fold nodes move 0.2 V for 1 V on vdd, and this reaches ``in`` through the pair's gate-drain
capacitance. That and the drain junction of the common-gate bias source (1.3 uA peak at ``in``
before the cancellation) make up the conveyor's remaining 0.9 uA.

The largest path left is the DLED's inverting mirror. Its gate node ``pd`` and its output cascode's
source follow vdd, since their Vsg is set by the current, so every capacitance from them to ground or
to ``sum`` carries C dV/dt into ``sum``. These are the drain junction and gate-drain overlap of the
delayed copy's NMOS cascode and the wire load on ``pd``, and on ``sum`` the output cascode's drain
junction to its own well and its overlap to ``vcp``, which is decoupled to vdd. With that mirror on
a quiet supply the channel reads 2.35 uA at tt, so the conveyor, the TIA and the DAC must still lose
about 0.4 uA between them. Holding ``vcp`` alone at a fixed level raised the figure to 12 uA, because
the mains' drains then stop following vdd. The row stays open.

Fold headroom at 1.71 V and 85 C
--------------------------------

The first folded amplifier took its cascode level from 10 uA in 78 kOhm. At ss_cold the fold sources
kept 31 mV of Vsd above Vdsat, and at ff, 85 C and 1.71 V the cascode fell 10 mV into triode.
``g`` sits at ``in`` less the common gate's Vsg, which is 0.28 V at fast and hot and 0.67 V at slow
and cold, and a resistor drop tracks neither. The cascode level then became an lvt follower of
``vri`` plus 10 uA in 17 kOhm, which left the fold cascodes near triode at ff, 85 C and 1.71 V and
was later replaced by a replica of ``g`` (see the section on supply coupling at ff and 85 C). The
fold sources run at gm/ID 6.

Loop windup after a MIP
-----------------------

A MIP drives the common gate into triode, because the DLED's input diode reaches 1.2 V at 4 mA. The
folded amplifier then pulled ``g`` down to 0.08 V, where the first cut's tail had held it above
0.5 V. As the MIP current fell, the loop took 20 ns to bring ``g`` back, ``in`` dipped 16 mV, and
the current step swung ``vo`` 470 mV under ``vbl`` at 205 ns. The overshoot after it fired the
discriminator a second time at tt. An NMOS follower from a 1.25 V level now clamps ``g`` at 0.40 V
at tt (0.30 V at ff_cold, 0.50 V at ss_hot, 0.70 V at ff, 85 C, 1.71 V). The loop reaches that
floor only above about 3.5 mA, where the common gate is already near triode, and the undershoot is
170 mV at tt, as with the first cut.

Threshold range at fast, hot and low supply
-------------------------------------------

At ff, 85 C, 1.71 V with high resistors and capacitors, ``timing_threshold`` read 94.5 p.e.,
because DAC code 0 already sat 94 p.e. above the baseline. The operating points at code 0, with
the 6.5 uA pedestal, show which currents moved.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residual into ``sum``
     - Rf
     - ``sum`` above ``vbl``
     - ``vbl`` above ``vo``
   * - tt
     - 11.5 uA
     - 3.04 kOhm
     - 14.8 mV
     - 0.2 mV
   * - ss_cold
     - 2.7 uA
     - 3.35 kOhm
     - 9.3 mV
     - -21.5 mV
   * - ff, 85 C, 1.71 V, high R and C
     - 21.0 uA
     - 3.60 kOhm
     - -0.5 mV
     - 51.3 mV
   * - ff, 85 C, 1.89 V, high R and C
     - 25.7 uA
     - 3.60 kOhm
     - 1.0 mV
     - 66.5 mV

The residual is the delayed copy's source current less the direct copy's sink current. The 6.5 uA
pedestal moved by 0.3 uA and the DAC sources nothing at code 0, so the mirror pair's residual is the
current that moved. Rf rose with the resistors, and the TIA's own offset, which lifts ``sum`` 15 mV
above ``vbl`` at tt, vanished because ``vbl`` sat at 0.85 V. Over the corners and crossings the
residual runs from 2.7 to 27.5 uA.

A pedestal of 24 uA covered every corner and crossing, but one of the ten mismatch samples at tt
then reached only 34.7 p.e. at code 63, because the residual under mismatch spreads over about
50 codes (see the note on the threshold code under mismatch). The pedestal is now 12 uA, which
centres both spreads in the DAC's range. The timing bench then chose code 26 (62.3 p.e.) at tt,
codes 4 to 59 over the ten samples at tt (60.8 to 62.8 p.e.), code 7 (62.6 p.e.) at fast_high_rc
and code 42 (61.3 p.e.) at slow_cold (``signoff sim crossings/crossings.toml timing``). With the
drawn DLED core the crossings gave code 6 (60.0 p.e.) and code 41 (61.7 p.e.).

Noise against the code-2 peak
-----------------------------

The noise row divides by the peak of the code-2 transfer, and that peak grew mainly with the
peaking of the conveyor's loop, not with its bandwidth. Every change that raised it (a smaller
compensation capacitor, a slower NMOS mirror) cost phase margin at ss_cold or ff_cold in the same
proportion, and the one that kept the margin (a zero resistor) lost the peak again. The folded
amplifier lowered the conveyor's share from 3.0 to 2.8 uA at ss_hot. With code 2 at 0.69 ns and
the 12 uA pedestal the devices on ``sum`` give 2.4 uA, mostly the two NMOS copies of the DLED, the
conveyor 2.8 uA, and the figure is 3.74 uA with the drawn DLED core. The row then needs the conveyor's share under 1.8 uA,
about 40 % less input noise voltage than the kept circuit has. Power at tt is 9.65 mW, so the TIA's tail was left at 1 mA.

Two MIPs at code 0 after the fold
---------------------------------

At delay code 0 the p.e. is the short first lobe of a cell's response, and the folded conveyor
makes it smaller at ss_cold (0.098 mV against 0.124 mV with the first cut, both with the 12 uA
pedestal). The code for 60 p.e. then sits 7.2 mV above the baseline in place of 10.0 mV, and as the
second MIP's tail falls back through ``vbl`` the dark cells fired the discriminator a third time
with the schematic DLED (``signoff sim signoff/channel.toml twomip --corner ss_cold``). With the
drawn DLED core the same bench gives two firings at every corner (threshold 86 p.e. at ss_cold),
so the margin there is small.

Behavioural model fits
----------------------

The model's parameters are fitted to block runs at each corner (see the model's own document). The
first forms left errors that are recorded here, with the runs at tt
(``signoff sim signoff/channel.toml model --corner tt``).

The input impedance was first fitted as the loop's r + s l in parallel with the node capacitance of
``in``. The fit missed by 27 % rms, because the impedance peaks at only 125 Ohm near 700 MHz and
grows a real part well below it. The common gate's own transconductance (6.3 mS) is in parallel
with the loop and damps that resonance. With it as a fourth element the fit is within 4.5 % rms
from 1 MHz to 1.5 GHz. The conveyor's current transfer was then taken with the node capacitance
divided out, which overcorrected it into a phase lead above 500 MHz. The model now passes the whole
input current through the output's second-order low pass, and that fit is within 1.3 % to 700 MHz.

The DLED network with one pole in the inverting mirror fitted its five transfers to 0.0070 A/A rms,
with 0.034 of error at 420 MHz on the direct copy and 0.083 at code 0, where the response is the
small difference of two close pulses. Two equal poles in the mirror (its gate ``pd`` and its output
cascode) bring the fit to 0.0035 A/A rms and code 0 to 0.044 at most. A separate resistor for the
direct gate changed nothing, but is kept, since the two gates are drawn apart.

The disabled path was first a resistor and capacitor like the taps. Its 500 kOhm does not load the
gate, so the port data fix only its time constant, and the fit drove the resistor to 1e15 Ohm and
the capacitor to 2e-21 F. Currents that small lie far below the simulator's absolute tolerance, so a
wrong node voltage there would still count as converged. The disabled path is now a lag of tau_off
(2.4 us at tt) driven by the gate.

The first second-order fit returned the natural frequency in rad/s where the model reads hertz, so
the conveyor's output pole came out at 11 GHz. A test with a known pole now holds the unit.

The planted fault was first the delayed copy xml drawn 8 um wide in place of 10 um. The model
follows that slip (k_delayed 0.40, agreement 5.4 % at tt) and the cancellation ratio only moved
from 0.25 to 0.29 at tt, so no row measured a failure. The model bench stopped at its threshold
search, because the residual kept the baseline above ``vbl`` at every DAC code, and signoff counts a
bench that stops as no catch. The fault is now the code-3 tap capacitor drawn 73 um square in place
of 37 um. The cancel bench read 0.490 at tt and 0.629 at ss_cold with it (``signoff sim
signoff/channel.toml cancel --corner NAME --samples 0`` on a patched copy), and the model followed
with 0.503 against the transistors' 0.490 at tt.

The stretch row toa_jitter reads 117 to 223 ps on the model against 30 ps. At tt the model's dark
baseline at code 2 has an rms of 10.7 mV (13.0 p.e.), and the 60 p.e. crossing of a MIP's rising
edge moves by that rms over the edge's slope there. No circuit change was tried for this row.

Floorplan of ct_ctrl below the grid pitch
-----------------------------------------

Sized by CORE_UTILIZATION = 40 in the stock flow, the core of ct_ctrl was 19 um wide, and pdngen
stopped at the floorplan (PDN-0185) because the kit grid's met4 straps have a pitch of 27.14 um
from an offset of 13.57 um. ``flow/config.mk`` now fixes a 50 um die with a 40 um core.

Planted thermometer fault that did not build
--------------------------------------------

The first planted logic fault wrote the thermometer as ``coarse >= n``. That holds t0 high at every
code, so tb0 is a constant and ``rtl/netlist.py`` stops on a cell pin tied to it. A fault run that
rebuilds the netlist would then crash rather than fail logic_bench. The planted fault now decodes
the thermometer from thr4..thr2, which synthesises to 28 cells and fails 2056 checks in each of the
RTL and netlist runs.

Planted flow fault that stopped its bench
-----------------------------------------

The fault untimed_ports was first written against the row logic_slack. With the I/O delays gone
the flow script stops with "no endpoint is timed", as it must, but signoff counts a bench that
stops as no catch, and the whole run of ``.ci/run`` on commit de51e0f failed its faults check on
it. The fault now runs the flow script as its own test, which passes on a clean copy and must stop
with that message on the patched one.

Candidates for supply coupling and noise
----------------------------------------

After the third attempt on each row, the supply bench read 5.66 uA at tt (4.89 to 6.69 uA over the
corners) and the noise bench 3.74 uA at ss_hot. Three candidates were then built apart from one
another on commit 745bf3a, each on its own branch, and measured with ``signoff sim
signoff/channel.toml BENCH --corner CORNER`` on the schematic with ct_dled extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 36 24 12

   * - Candidate (commit)
     - Change
     - Figures
     - Kept
   * - Supply paths (96363ad)
     - inverting mirror's cascodes from 240 to 120 um, delayed cascode from 120 to 60 um,
       common-gate bias source cascoded with its source on 15 pF to vss
     - supply 4.40 uA at tt, 4.87 to 5.29 uA at the other corners; power 9.35 mW
     - the cascodes; the delayed cascode was later restored (see below)
   * - Output cascode alone at 120 um (96363ad)
     - xmcq narrower than xmcp
     - supply 4.62 uA at tt, but the two mains saw different Vsd and R_T moved from 1241 to 1216 Ohm
     - no
   * - TIA bias at half width (96363ad)
     - xmt and xmb1 at half width
     - supply 5.61 uA at tt
     - no
   * - Mean removal, first cut (23c91d0)
     - ``ct_mean`` sinks the dark mean at ``iout``, DLED at half size for 0.58 mA standing
       current, common-gate bias 0.7 mA and cascoded
     - supply 4.93 uA at tt; noise 3.50 uA at ss_hot with the code-2 peak down to 528 Ohm;
       power 9.36 mW; one firing at tt and ss_cold
     - yes
   * - Quieter conveyor (59afd76)
     - auxiliary pair at m = 40 (gm/ID about 22), lvt NMOS load at L = 1, RC filter on the fold
       bias, 2.0 pF compensation
     - noise 3.12 uA at ss_hot (peak 668 Ohm); conveyor margin 46.7 deg at ss_cold; supply
       5.99 uA at tt
     - yes
   * - Combination (f55ac04)
     - the three kept sets together
     - supply 3.56 uA at tt; noise 2.65 uA at ss_hot (peak 627 Ohm)
     - yes

The supply paths were found with ``sizing/supply_paths.py``, which moves one group of devices at a
time onto its own copy of vdd (with a copy of ``vbp`` from a copy of ct_bias where the group uses
it), runs an AC analysis from 40 MHz to 8 GHz and rebuilds the bench's square from its harmonics.
A group's share is the fall of the peak when it is left out. On 745bf3a at tt it gives 5.76 uA
against the bench's 5.66 uA. The inverting mirror's path turned out not to be the junction of its
output cascode on ``sum``, which returns to its own well, but the ground capacitance of the nodes
that follow vdd. ``pd`` and ``pd_m`` carry more of it than ``ps_out``, and each fF on ``pd`` added
0.034 uA while each fF on ``ps_out`` took 0.030 uA off.

Mean removal at iout
--------------------

The conveyor's output carried its own bias and the whole dark mean into the DLED, 1.42 mA on the
input diode, so the mirror pair's noise and every junction on the nodes that follow vdd scaled with
the dark rate. ``ct_mean`` now sinks the mean at ``iout`` on a slow loop, and the mirror pair and
the inverting mirror carry a fixed standing current of about 0.58 mA at every dark rate. The loop
compares the diode's gate voltage on ``iout`` with a replica of the diode and its cascode at 1/30
scale on 20 uA from ``vbp``, and a PMOS pair in weak inversion charges the sink's gate. The DLED's
mirror devices have half their former multiplicity. The common gate's bias source was raised to
0.7 mA, 1.12 to 1.23 times the standing current, so that the loop keeps the sink on with no dark
current at all. It is cascoded, the cascode's source is bypassed to vss by 15 pF, and the cascode's
gate comes from a replica whose source sits 0.22 V above ``in``, filtered to vss.

The PMOS shunt was replaced by an NMOS shunt (80 um at L = 0.15) whose gate is lifted by a small
lvt PMOS (80 um) with its source and well on ``iout``. The sense device's gate is the old reference,
a diode of its own kind 0.2 V under ``in`` on 10 uA, and its drain is pulled to vss by 10 uA. Below
the onset the shunt's gate rests near vss, so the shunt and its sense device draw under 1 uA at
every corner, and only 80 um of well remain on ``iout``. Above the onset the pair's gain lets the
shunt take several mA within a few tens of mV.

The sink is degenerated by about 100 Ohm of res_high_po. Between no dark current and the full
mean its transconductance then changes by about 2.5 times instead of 5 to 8, and the loop's time
constant stays between 2 and 20 us at every corner. A MIP deposits its charge in tens of ns, and
the loop moves the sink by under 30 uA in that time. The integrator's tail source was made ten times
shorter (w = 1, l = 1) and its capacitor lowered to 22 pF. The sink's gate is filtered to vss by about 100 kOhm and
1.8 pF plus its own gate, so the integrator's noise above the loop's bandwidth does not reach
``iout``. The corner sits between 10 times the unity-gain frequency and 1 MHz.

The loop is measured by the bench ``mean_loop`` without being cut. A 1 A ac current enters the
integrating node, once with the loop closed and once with ``iout`` held at ac ground, and the
return ratio is the ratio of the two node voltages less one. The bench runs with 1.32 mA of dark
current and with none, and prints the worse phase margin, the lower crossover, the smaller
low-frequency return ratio (``mean_gain``) and the diode's standing current. A swapped integrator
leaves the loop railed with the sink off, so ``mean_gain`` falls to about zero.

.. list-table::
   :header-rows: 1

   * - Figure (``mean_loop``)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - phase margin, full dark and none (deg)
     - 87.6, 89.6
     - 88.5, 91.3
     - 88.3, 90.3
     - 87.2, 89.6
   * - unity gain, full dark and none (kHz)
     - 46.4, 22.4
     - 27.0, 10.6
     - 35.6, 14.5
     - 60.3, 29.0
   * - time constant, full dark and none (us)
     - 3.4, 7.1
     - 5.9, 15.0
     - 4.5, 11.0
     - 2.6, 5.5
   * - sink gate filter corner (kHz)
     - 557 to 613
     - 476 to 536
     - 454 to 499
     - 690 to 770
   * - standing current, full dark and none (mA)
     - 0.586, 0.561
     - 0.595, 0.569
     - 0.585, 0.558
     - 0.590, 0.565
   * - shunt and sense current, full dark (uA)
     - 0.84
     - 0.19
     - 0.89
     - 0.90

The loop now starts within tens of us. ``make loop-startup`` ramps vdd and the sensor's bias from
zero in 1 us and records the diode's current until it stays within 5 % and 1 % of its settled value.

.. list-table::
   :header-rows: 1

   * - Start-up (us), to 5 % and 1 %
     - tt
     - ss_cold
     - ff_cold
   * - full dark current
     - 31, 36
     - 60, 69
     - 25, 29
   * - no dark current
     - 58, 72
     - 140, 168
     - 50, 59


With the frozen sink and extra current into ``in`` swept from 0 to 6 mA at 1.71 V, the shunt
carries 4.6 mA of the 6 mA at ss_cold and 5.1 mA at ss_hot, and ``in`` rises by 50 and 73 mV. The
common gate still leaves saturation (Vsd under the model's Vdsat) at 1.2 mA of extra current at
ss_cold (1.59 mA on the diode) and at 0.7 mA at ss_hot (1.14 mA on the diode). Its Vdsat grows from 0.14 V to 0.33 V over the sweep at ss_cold, and at ss_hot it
is already 0.20 V at rest against 0.40 V of Vsd. A shunt onset low enough to keep it saturated at
the MIP's peak at ss_hot would sit under the standing ``iout`` at ff_cold, where ``iout`` rests
only 0.33 V under ``in``. The mains of the DLED's wide-swing mirrors leave saturation first, at
0.94 mA on the diode at ss_cold and 0.68 mA at ss_hot, which the DLED tolerates because both sides see the same Vds.


The first shunt was a 480 um PMOS with its well on ``iout``. It took only 0.57 mA at ss_cold, and
its well added enough capacitance on ``iout`` to lower the code-2 peak by about 15 %. An onset
0.27 V under ``in`` (not kept) held the diode to about 0.2 mA over its standing current at tt and
ff_cold, and the DLED's output then fell back to the threshold during the MIP and fired two or
three times.

Delayed cascode under a MIP
---------------------------

With the delayed copy's cascode at half the direct one's width (30 um against 60 um), which took
0.012 uA of supply coupling off for each um, a MIP held ``vo`` about 300 mV above ``vbl`` for 70 ns
at tt and 55 GHz, and at 10 MHz of dark counts the timing bench fired twice. The MIP drives the
diode to 1.76 mA and both mains of the mirror pair into triode. There the narrower cascode needs
more Vgs, so it leaves its main less Vds, and the delayed copy carried 0.70 mA against the direct
copy's 0.86 mA (a transient of the timing bench's MIP record at tt with the schematic DLED, run
outside the repository). With both cascodes at 60 um the copies carry 0.83 and 0.85 mA, ``vo``
returns within about 40 ns as before the revision, and the timing bench fires once at 55 GHz and
at 10 MHz at tt.

Retriggering after a clipped MIP
--------------------------------

With the shunt clipping the MIP at the chain's ceiling, the cancelled output falls from about
+250 mV to -40 mV within 3 ns once the diode's current stops rising, and then swings back about
25 mV above ``vbl``. The discriminator's hysteresis of 36 mV let go at the undershoot, and the
rebound fired it again: two firings in the timing bench at ss_cold and four in the two-MIP bench at
ss_hot (``signoff run signoff/channel.toml`` on commit 8f8ee03). Leaving the mirror's balance
capacitor out cured the two-MIP bench but not the timing bench. The hysteresis current is now
43 uA, about 50 mV, which holds through the undershoot, and the timing and two-MIP benches fire once
and twice at ss_cold and ss_hot (``signoff sim`` runs on the changed cells before commit 9834a88).
The release still comes when the hold runs out, 25 to 40 ns after the firing.

Two MIPs 50 ns apart (MIP seed 6003, dark seed 5501, at 100 and 150 ns, delay code 2) at ss_cold
fired three times before the change, once more on the first MIP's rebound 14 ns after its firing,
and the second MIP's own firing came 13 ns late because ``hit`` was still high. After it they fire
twice, 2.94 ns after the first MIP and 2.75 ns after the second (the timing bench with that train,
``python3 -m ct.timing --delay 2 --train mip50 --mips 2`` through ``signoff sim`` on commit
9834a88). On the same train at ss_cold, a deck of the loop's own on commit a059cfb found no sag
of the diode's current between the MIPs, and the sink moved by under 30 uA.

The mirror's balance capacitor and the delayed cascode at full width slowed the inverting mirror,
and code 0 read 0.263 ns at tt in the same run. The direct gate's stand-in grew from 14.5 to
15.75 um square, which moves code 0 by about 0.04 ns at ss_cold and 0.025 ns at tt, and the delay
bench then read 0.062 ns at ss_cold, 0.238 ns at tt, 0.215 ns at ss_hot and 0.245 ns at ff_cold,
with the balance capacitor at 66 fF (supply 1.47 uA at tt and 1.93 uA at ff_cold).

Start of each record
--------------------

The loop's time constant of 2.6 to 15 us is far longer than a record, so no record can settle it.
Every train starts at its own mean, every transient deck and command bench first solves the
operating point at that mean, and each writes the DLED diode's current there and at t = 0 of every
record (``ct/start.py``). The diode's current is the common gate's less the sink's, the shunt's and
its sense device's, because the drawn DLED core carries no schematic device names. A deck that
writes no such file, or a block without its currents, fails its post, and the rows ``start_*``
hold each record's start within 5 % of the operating point. In ``signoff run
signoff/channel.toml`` on commit 8f8ee03 every record at every corner started at the operating
point to within the printed digits.

Timing at the start of life
---------------------------

At the start of life the sensor's dark rate is about 10 MHz, so the DLED's input carries the
common gate's bias less the sink's current and no dark mean. The bench ``timing_slow`` plays the
same MIP in 10 MHz of dark counts (seed 5502) at every corner. Before the revision the timing bench
at 10 MHz fired 3.85 ns after the MIP at tt and 4.50 ns at ss_hot, because the mirror pair then ran
on the common gate's 0.1 mA alone. With the standing current held by the mean loop, ``.ci/run`` in
a clean clone of commit 4a0bde1 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Firings
     - Time after the MIP (ns)
     - One p.e. (mV)
     - Threshold code (p.e.)
   * - tt
     - 1
     - 3.07
     - 0.596
     - 26 (62.2)
   * - ss_hot
     - 1
     - 3.62
     - 0.592
     - 22 (61.4)
   * - ss_cold
     - 1
     - 3.40
     - 0.907
     - 35 (62.4)
   * - ff_cold
     - 1
     - 2.57
     - 0.522
     - 30 (63.5)

Supply coupling after the revision
----------------------------------

With the mean loop in place the supply bench read 3.56 uA at tt (f55ac04). The remaining paths
were then removed one at a time, each measured alone at tt on the combination with
``sizing/supply_paths.py`` (shares as share in the whole and alone, in uA).

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Change
     - Supply at tt
     - Shares before and after
   * - cascodes on the auxiliary pair (lvt, gate ``vrc`` from ``vri`` through 3.4 MOhm and
       3.2 pF), the follower of ``vri`` on its own filter, the NMOS load at L = 0.5, compensation
       2.6 pF, the bias cascode twice as wide
     - 3.17 uA
     - fold 0.57 / 2.33 to 0.18 / 0.56; ``vcf`` 0.06 / 0.39 to 0 / 0.01; bias source 0.10 / 0.93
       to 0.09 / 0.62
   * - 57 fF MIM from ``ps_out`` to vss, so that both sides of the inverting mirror carry the same
       ground capacitance
     - 2.99 uA (85 fF)
     - mirror 1.32 / 2.84 to 0.60 / 0.82
   * - TIA's tail and its bias diode at L = 1 and twice the width
     - 3.42 uA
     - TIA 0.44 / 0.61 to 0.30 / 0.48
   * - DAC's off switches at the minimum width
     - 3.43 uA
     - logic 0.19 / 0.20 to 0.05 / 0.06
   * - all four
     - 1.33 uA
     - mirror 0.60, DLED rest -0.58, fold 0.40, bias source -0.13, TIA -0.13, DAC 0.12, bias 0.05,
       logic 0.05, discriminator -0.06, ``ct_mean`` -0.03 (1.38 uA rebuilt from AC)

The fold nodes follow vdd by about 0.15 V/V above 100 MHz, and the wider auxiliary pair's
gate-drain capacitance carried that into ``vri``, which has only 3.2 pF, so ``in`` moved and the
sensor's 73 pF passed it on. The pair's cascodes hold its drains still. At ss_cold the bias source
alone gave 3.8 uA, because it sat 30 mV above its Vdsat and its gate lagged each edge; the cascode
at twice the width leaves it 81 mV. The mirror capacitor is limited to 57 fF because it slows the
inverting mirror, and 85 fF put code 0 at 0.260 ns at ff_cold. Taking the pair cascodes' gate from
the replica level 0.2 V above ``in`` (not kept) closed a second loop through ``in``, and lowering
``vri`` by 50 mV (not kept) let the shunt conduct and cost 4 % of the transimpedance.

Supply coupling at ff and 85 C
------------------------------

The specification holds supply coupling at every corner, and ff at 85 C lies between the sign-off
corners. On commit 2a839d1 the supply bench read 2.62 uA there at 1.71 V and 2.49 uA at 1.89 V
against 1.93 uA at ff_cold, because its balance of paths had been set at the four sign-off corners
only. The row ``supply_coupling_hot`` now holds the bench at ff and 85 C at both ends of the supply.

The growth came from two blocks. The inverting mirror's mains left saturation. At ff and 85 C their
Vdsat is 0.36 V while ``vcp`` left them 0.30 V of Vsd, so their gm/gds fell to 3 to 4 (about 6 at
ff_cold) and the output cascode's finite gain passed the supply edge to ``sum``. The mirror's share,
rebuilt from AC, rose from 1.74 to 2.06 uA. ``vcp`` also followed vdd by only 0.93 at 1 MHz, because of its sink's gds. In the
conveyor the fold cascodes sat at the edge of triode with a gain of 3 to 4, so the fold sources'
common injection no longer cancelled at ``g``. The fold's share rose from 0.48 to 0.79 uA. The
follower of ``vri`` that set their gates tracked one NMOS Vgs over temperature, while the room
they needed follows two lvt PMOS Vsg, the common gate's and their own.

The repair:

- ``vcp`` sits about 0.5 V plus a cascode-density Vsg below vdd (``xrbp`` 56 squares in place of
  38), its sink is at L = 2 for a lower gds, and its 3.2 pF capacitor to vdd has the bottom plate on
  vdd.
- The balance capacitor on ``ps_out`` is 91 fF (from 66 fF).
- The fold cascodes' gate comes from a replica of ``g``, a level 0.06 V above ``vri`` less the Vsg
  of an lvt device at the common gate's density, so ``vcf`` sits about 0.1 V above ``g`` at every
  corner.
- The fold sources' gate capacitor to vdd is 12.8 pF (from 3.2 pF), so that ``vfb`` follows a
  supply edge against the fold sources' overlap to the fold nodes.

Each candidate below was applied to commit 2a839d1 and measured with ``signoff sim
signoff/channel.toml supply --corner tt,ss_hot,ss_cold,ff_cold`` (ct_dled extracted), which also
runs each corner at 85 C and both supply ends. The last column but one gives the other corners,
tt at 85 C among them.

.. list-table::
   :header-rows: 1
   :widths: 44 20 26 10

   * - Candidate
     - ff, 85 C, 1.71 V and 1.89 V (uA)
     - Other corners (uA)
     - Kept
   * - 1: ``vcp`` drop raised (``xrbp`` 56 squares in place of 38)
     - 2.33, 2.14
     - ff_cold 1.57
     - yes
   * - 2: inverting mirror's cascodes twice as wide
     - 2.32, 2.22
     - ff_cold 2.04
     - no
   * - 3: fold cascodes' gate from ``vbc``, 0.2 V above ``g`` but taken from ``in``
     - 2.14 at 1.71 V with 1 and the fold sources at L = 1
     - the stability bench's loop gain started near -180 degrees at tt, ss_cold and ff_cold, a
       second loop through ``in``
     - no
   * - 4: common gate's bias source and its diode at L = 1
     - 2.49, 2.39
     - ss_cold 1.91
     - no
   * - 5: that diode at four times the current
     - 2.59, 2.45
     - ss_cold 2.06
     - no
   * - 6: 1, with the ``vcp`` sink at L = 2 and its capacitor 3.2 pF with the bottom plate on vdd
     - 2.17, 2.02
     - 1.08 to 1.68
     - yes
   * - 7: 6, with a balance capacitor of 102 fF
     - 2.04, 1.86
     - ss_cold 1.44
     - no
   * - 8: 6, with a balance capacitor of 91 fF
     - 2.07, 1.91
     - 1.05 to 1.57
     - yes
   * - 9: 8, with 12.8 pF on ``vfb``
     - 1.95, 1.78
     - 0.96 to 1.47
     - yes
   * - 10: 9, with the replica of ``g`` for ``vcf``
     - 1.92, 1.71
     - 0.97 to 1.49
     - yes
   * - 11: 10, with the fold sources at L = 1 and twice as wide
     - 1.87, 1.72
     - ss_cold 1.52, conveyor margin 46.7 deg at ss_cold
     - no
   * - 12: 10, with ``vcf`` 0.05 V higher
     - 1.99, 1.73
     - ss_hot 1.80
     - no

``signoff run signoff/channel.toml`` on commit 18ff750 read 0.97 uA at tt, 1.46 uA at ss_hot,
1.14 uA at ss_cold, 1.23 uA at ff_cold, and 1.92 and 1.71 uA at ff and 85 C with 1.71 and 1.89 V.
Rebuilt from AC at ff, 85 C and 1.71 V (2.09 uA), the inverting mirror gives 1.33 uA at the instant
of the peak, the fold sources 0.63, ct_bias 0.24 and the DAC 0.15, against -0.20 from the TIA and
-0.16 from the common gate's bias source. At tt (1.01 uA) the mirror gives 0.48, the fold sources
0.46, the DLED's gate switches 0.12, ct_bias 0.12 and the DAC 0.11, against -0.20 from the bias
source and -0.10 from the TIA. In the same run code 0 of the delay reads 0.215 ns at ff_cold
(0.245 ns before), 0.220 ns at tt, 0.216 ns at ss_hot and 0.052 ns at ss_cold (0.062 ns before).
The conveyor's margin is 48.7 degrees at ss_cold (49.7 before), because the fold sources there now
keep 0.4 V of Vsd and the crossover rose from 71 to 80 MHz, and noise reads 2.92 uA at ss_hot.

Noise over the supply at ss and 85 C
------------------------------------

The noise row names the slow process and 85 C, so it holds over the whole supply range, and the row
``noise_supply`` runs the noise bench there at 1.8 and 1.89 V. On commit 91bf449 it read 2.92, 3.07
and 3.21 uA at 1.71, 1.8 and 1.89 V (``signoff sim signoff/channel.toml noise --corner ss_hot --at
vdd=1.71,1.8,1.89``, ct_dled extracted). The code-2 peak fell from 527 to 496 Ohm over that range,
because code 2 fell from 1.03 to 0.88 ns (delay bench, same run). Each DLED gate switch was a
16 um NMOS beside a 64 um PMOS. The NMOS has its gate on vdd and its source on ``iin`` (0.88 V), so
at ss and 85 C its body effect left it at 0.66 mS at 1.71 V and 3.6 mS at 1.89 V, and the switch
went from 4.0 to 6.8 mS (operating points of the noise deck).

The repair: each gate's PMOS is 128 um and its NMOS 4 um, so the switch follows ``iin``'s level
rather than vdd; the gate resistors are 7 um long (from 3 um) to lengthen code 2; and the stand-in
on the direct gate is 14.5 um square (from 15.75 um) to keep code 0. Each candidate below was
applied to commit 91bf449 and run with the delay and noise benches (ct_dled extracted). Code 0 is
given at ss_cold, where delay_lead is closest, and at ff, 85 C, 1.71 V with low passives, the
crossing listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Code 2 at ss_hot, 1.71 and 1.89 V (ns)
     - Noise at 1.71, 1.8 and 1.89 V (uA)
     - Code 0 at ss_cold and at ff, 85 C (ns)
     - Kept
   * - before (91bf449)
     - 1.03, 0.88
     - 2.92, 3.07, 3.21
     - 0.052, 0.397
     - 
   * - 1: switches only, resistors 3 um
     - 0.93, 0.86
     - 3.18, 3.21, 3.24
     - 0.098, 0.401
     - no
   * - 2: 1 with resistors 5 um
     - 1.05, 0.97
     - 2.89, 2.93, 2.98
     - 0.065, 0.380
     - no
   * - 3: 1 with resistors 6 um
     - 1.10, 1.02
     - 2.78, 2.83, 2.88
     - 0.050, 0.369
     - no
   * - 4: 1 with resistors 7 um
     - 1.15, 1.06
     - 2.68, 2.74, 2.79
     - 0.035, 0.359
     - no: function_code0 gave one firing at ff_cold
   * - 5: 1 with resistors 8 um
     - 1.20, 1.10
     - 2.60, 2.66, 2.71
     - 0.022, 0.349
     - no: delay_lead at its edge
   * - 6: 4 with the stand-in at 14.5 um square
     - 1.20, 1.10
     - 2.65, 2.71, 2.77
     - 0.088, 0.394
     - yes
   * - 7: 6 with the switches' PMOS wells on ``iin``
     - 1.22, 1.14
     - 2.70, 2.76, 2.81
     - 0.104, 0.405
     - no: supply 1.91 uA at ss_hot

Candidate 4 shortened code 0 at ff_cold to 0.172 ns, and its p.e. to 0.174 mV, and in the whole
channel run the second MIP of function_code0, on the baseline that the first one's tail depresses
by about 40 mV, peaked 3 mV short of the trip point. The stand-in at 14.5 um square restores code 0
there (0.202 ns) and the second MIP clears the trip point by 2.3 mV (2.2 mV on 91bf449); at 14 and
13.5 um square code 0 at ss_hot read 0.245 and 0.267 ns, at or over delay_lowest.

The gate switches' PMOS wells sit on vdd, and with the wider PMOS they carry a supply path of their
own: the rest of ct_dled, with the mirror taken out, gives 1.6 uA alone at tt and at ss_hot
(``sizing/supply_paths.py``, extracted), and 0.12 uA at ss_hot once the wells are on ``iin``
(candidate 7). At ss_hot that path cancels part of the mirror's and the fold sources', and without
it the peak rose from 1.60 to 1.91 uA, so the wells stay on vdd.

``signoff run signoff/channel.toml`` on commit f15da7c met every row: noise 2.65, 2.71 and 2.77 uA
at 1.71, 1.8 and 1.89 V; code 0 from 0.088 ns (ss_cold) to 0.223 ns (ss_hot); supply coupling
1.21 uA at tt, 1.60 uA at ss_hot and 1.89 uA at ff, 85 C and 1.71 V; the cancellation ratio 0.34 at
ss_cold (0.31 before), the longer code 3 cancelling less. ``make crossings`` on the same commit read
code 0 at 0.394 and 0.335 ns at the two fast, hot crossings.

Noise budget
------------

The noise row's figure at ss_hot is the output noise to 1 GHz over the code-2 peak. The budget
below is ``sizing/noise_budget.py`` at ss_hot, in uA^2 in the row's own terms. Before the revision
it reproduced the bench exactly (3.7429 uA, 613.9 Ohm). The last two columns are the circuit of
commit f15da7c at 1.71 and 1.89 V (``--vdd``) with the DLED core extracted by ``signoff run
signoff/channel.toml``, and they reproduce that run's noise and noise_supply figures exactly.

.. list-table::
   :header-rows: 1

   * - Source
     - Before (745bf3a)
     - Quieter conveyor (59afd76)
     - Supply repair (18ff750)
     - Final, 1.71 V (f15da7c)
     - Final, 1.89 V (f15da7c)
   * - auxiliary pair
     - 5.69
     - 3.36
     - 3.28
     - 2.96
     - 3.47
   * - tail, fold cascodes
     - 0.07
     - 0.21
     - 0.07
     - 0.06
     - 0.05
   * - fold sources
     - 0.93
     - 0.57
     - 0.81
     - 0.73
     - 0.87
   * - NMOS load
     - 1.07
     - 0.29
     - 0.22
     - 0.19
     - 0.20
   * - common gate, its bias, conveyor bias and clamp
     - 0.16
     - 0.11
     - 0.21
     - 0.18
     - 0.19
   * - DLED copies, diode and inverting mirror
     - 4.20
     - 3.54
     - 2.64
     - 1.88
     - 1.84
   * - DLED gate resistors and switches
     - 1.14
     - 0.96
     - 0.35
     - 0.32
     - 0.32
   * - mean loop
     - none
     - none
     - 0.03
     - 0.02
     - 0.02
   * - TIA
     - 0.39
     - 0.33
     - 0.48
     - 0.34
     - 0.31
   * - resistors, bias, DAC, sensor
     - 0.37
     - 0.37
     - 0.43
     - 0.36
     - 0.37
   * - total
     - 14.01 (3.74 uA)
     - 9.74 (3.12 uA)
     - 8.51 (2.92 uA)
     - 7.04 (2.65 uA)
     - 7.65 (2.77 uA)
   * - code-2 peak
     - 614 Ohm
     - 668 Ohm
     - 527 Ohm
     - 625 Ohm
     - 646 Ohm

In the conveyor candidate the wider auxiliary pair (m = 40 at the same current, gm/ID about 22)
took its share from 5.69 to 3.36 uA^2 and the lvt load its share from 1.07 to 0.29 uA^2. The
half-size DLED took the DLED's devices from 4.50 to 2.81 uA^2 although the peak fell. The pair's
cascodes and the 2.6 pF compensation capacitor, which the supply row needed, lowered the peak from
627 Ohm (f55ac04, 2.65 uA) to 546 Ohm, and the figure rose to 2.89 uA. On commit f15da7c the
figure is 2.65 uA at 1.71 V and 2.77 uA at 1.89 V. Most of the rise is the auxiliary pair's, of
which 31 % lies above 100 MHz at 1.89 V against 26 % at 1.71 V. About 42 % of the total at 1.71 V
and 44 % at 1.89 V lies above 100 MHz, where the TIA's part is almost all of its share.

Failures met in the benches during the revision
-----------------------------------------------

``.ci/run`` installed NumPy, pytest and gdstk with a system-wide ``pip install``, which a stock
Debian Python refuses (PEP 668), and it passed only because another Python stood first on PATH.
``make`` now builds a virtual environment under ``build/venv`` and runs every Python step and every
command that signoff starts from a make target with its interpreter.

The first start files had no currents after the second record of the cancel and delay decks. A
``reset`` between records drops the saved device currents, and ngspice then reported "indexing a
scalar". Each deck now repeats its ``save`` after every ``reset``.

The model bench stopped on the first combined circuit because its conveyor run had no ct_mean, so
the half-size DLED took the whole 2 mA and the input fit found no inductive part. The conveyor run
now loads the conveyor with ct_mean and the DLED through sense sources. Later the model bench at tt
stopped on the NMOS shunt's sharp knee, because a trial step of the fit overflowed. A step into
the residual's non-finite range is now rejected like one that costs more, with a pytest case that
failed before.

Margins
-------

The binding rows of the specification and the project's rows at ff and 85 C and over the supply at
ss and 85 C, with the worst figure of ``signoff run signoff/channel.toml`` on commit f15da7c and its
margin to the limit. The rows of exactly one firing, the logic's rows and the start rows have no
margin to give. Supply coupling at ff and 85 C, power, noise over the supply and the conveyor's phase
margin are under the 10 % that the team aims for. The noise rows' margin is set by the auxiliary
pair and the DLED's devices against the code-2 peak (noise budget above).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (where)
     - Margin
   * - timing
     - at most 5 ns
     - 3.58 ns (ss_hot)
     - 28 %
   * - timing_threshold
     - 60 to 66 p.e.
     - 61.32 p.e. (ss_hot) to 62.25 p.e. (ff_cold)
     - the lowest code at or above 60
   * - cancellation
     - at most 0.5
     - 0.341 (ss_cold)
     - 32 %
   * - cancellation_mismatch
     - at most 0.5
     - 0.291 (tt, sample 4)
     - 42 %
   * - delay_lowest
     - at most 0.25 ns
     - 0.223 ns (ss_hot)
     - 11 %
   * - delay_highest
     - at least 0.45 ns
     - 0.786 ns (ff_cold)
     - 75 %
   * - delay_monotonic
     - at least 0.001 ns
     - 0.082 ns (ff_cold)
     - 82 times
   * - input_impedance
     - at most 20 Ohm
     - 2.73 Ohm (ss_hot)
     - 86 %
   * - noise
     - at most 3 uA
     - 2.65 uA (ss_hot)
     - 12 %
   * - noise_supply
     - at most 3 uA
     - 2.77 uA (ss_hot, 1.89 V)
     - 8 %
   * - supply_coupling
     - at most 2 uA
     - 1.60 uA (ss_hot)
     - 20 %
   * - supply_coupling_hot
     - at most 2 uA
     - 1.89 uA (ff, 85 C, 1.71 V)
     - 5 %
   * - power
     - at most 10 mW
     - 9.39 mW (tt)
     - 6 %
   * - conveyor_stability
     - at least 45 deg
     - 48.8 deg (ss_cold)
     - 8 %
   * - tia_stability
     - at least 45 deg
     - 83.5 deg (ff_cold)
     - 86 %
   * - model_agreement
     - at most 15 %
     - 4.48 % (ss_hot)
     - 70 %
   * - toa_jitter (stretch)
     - at most 30 ps
     - 279 ps (ss_hot)
     - missed, 9.3 times the limit

Attempts on the rows still open
-------------------------------

Each attempt below was run at the corner named, on the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt
     - Result
   * - noise (ss_hot)
     - 1: gate switches and resistors of the DLED four times lower in impedance, capacitors four
       times larger
     - 5.9 to 5.1 uA
   * - noise (ss_hot)
     - 2: auxiliary pair current doubled to 0.9 mA a side, compensation scaled with it
     - 5.1 to 4.2 uA
   * - supply_coupling (tt)
     - 1: auxiliary mirror load at L = 1 in place of L = 0.5
     - 0.63 to 0.58 V/V at 40 MHz from vdd to v(vo) - v(vbl) in a block run, under 10 %
   * - supply_coupling (tt)
     - 2: compensation capacitor on the common gate's gate 3.4 times larger (not kept)
     - no change at 40 MHz, lower above it; the coupling is not a capacitive division at that node
   * - supply_coupling (tt)
     - 3: auxiliary amplifier folded, with ``g`` held against vss (see the note above)
     - 14.2 to 6.5 uA at tt, 6.0 to 7.2 uA over the corners; after the DLED's code-0 fix 5.5 uA at
       tt and 4.9 to 6.3 uA over the corners, most of it through the DLED's inverting mirror; 5.7 uA
       at tt and 4.9 to 6.7 uA with the drawn DLED core
   * - noise (ss_hot)
     - 3a: the folded auxiliary amplifier with fold sources at L = 1 and gm/ID 5 and a mirror at L = 1
     - 4.2 to 3.8 uA (peak 609 Ohm), conveyor phase margin 46.6 deg at ss_cold; the later headroom
       fix cost this gain
   * - noise (ss_hot)
     - 3b: compensation capacitor from 1.8 to 0.97 pF (not kept)
     - 3.66 uA (peak 769 Ohm), conveyor phase margin 40.5 deg at ff_cold
   * - noise (ss_hot)
     - 3c: 0.97 pF with a 0.5 kOhm zero resistor (not kept)
     - 4.28 uA (peak 659 Ohm), 49.7 deg at ff_cold; the resistor's noise and the lost peaking
       cost more than the speed gave
   * - noise (ss_hot)
     - 3d: compensation capacitor 1.35 pF (not kept)
     - 3.72 uA, 43.9 deg at ff_cold
   * - noise (ss_hot)
     - 3e: feedback capacitor of the TIA halved (not kept)
     - 4.37 uA, the peak rose 1 % and the noise bandwidth more
   * - noise (ss_hot)
     - 3f: auxiliary pair twice as wide (gm/ID 18) with 2.7 pF of compensation (not kept)
     - 3.91 uA (conveyor share 2.25 uA), but one p.e. fell about 15 %, to 0.41 mV at ff_cold
   * - noise (ss_hot)
     - 3g: kept circuit, fold sources at L = 0.5 and gm/ID 6, mirror at L = 0.25, 1.8 pF
     - 4.01 uA (peak 552 Ohm; conveyor 2.76 uA, ``sum`` 2.86 uA), phase margin 48.6 deg or more;
       3.81 uA (peak 624 Ohm; conveyor 2.91 uA, ``sum`` 2.41 uA) once code 2 moved to 0.69 ns and
       the pedestal to 12 uA, and 3.74 uA with the drawn DLED core
   * - timing_threshold (fast_high_rc)
     - 1: pedestal from 6.5 to 24 uA
     - 94.5 to 62.5 p.e., but one mismatch sample at tt found no code for 60 p.e.
   * - timing_threshold (fast_high_rc)
     - 2: pedestal 12 uA
     - 62.6 p.e., and every mismatch sample at tt between 60.8 and 62.8 p.e.
   * - function_code0 (ss_cold)
     - 1: NMOS cascodes of the mirror pair at L = 0.5 in place of 0.25 (not kept)
     - the DC residual for 1 mA more input fell from 7.4 to 6.8 mV at ss_cold, too little to matter
   * - function_code0 (ss_cold)
     - 2: each gate's PMOS four times wider and a smaller stand-in, so that code 0 leads
     - four firings to two
   * - delay_lowest (ff, 85 C crossings)
     - 1: the same change, on the schematic
     - 0.276 ns to 0.327 ns at 1.71 V with low passives and 0.268 ns at 1.89 V with high ones
   * - delay_lowest (ff, 85 C crossings)
     - 2: NMOS gate capacitor in moderate inversion as the stand-in (not kept)
     - code 0 moved by less than 15 ps at every corner
   * - delay_lowest (ff, 85 C crossings)
     - 3: PMOS mirror at L = 0.35, then its mains alone (not kept)
     - 0.222 ns, but a code-0 baseline of -196 mV at ff, 85 C, 1.89 V; mains alone 0.277 ns
   * - supply_coupling (tt)
     - 4: the revision (mean removed at ``iout``, half-size DLED, cascoded bias source, quieter
       conveyor with cascoded pair, mirror capacitance balanced, TIA and DAC changes above)
     - met: 1.33 uA at tt, 1.76 uA at ss_hot, 1.05 uA at ss_cold, 1.67 uA at ff_cold (supply bench
       on 6e9dee6); 1.93 uA at worst (ff_cold) in ``.ci/run`` on commit 4a0bde1
   * - noise (ss_hot)
     - 4: the same revision
     - met: 2.91 uA in ``.ci/run`` on commit 4a0bde1 (2.89 uA and a peak of 546 Ohm in
       ``sizing/noise_budget.py`` on commit 8f8ee03)
   * - delay_lowest (ff, 85 C crossings)
     - 4: a PMOS in triode as the direct gate's resistor, so that the stand-in's RC would follow
       the PMOS mirror (not built)
     - an lvt PMOS of 10 um at L = 0.35 with its gate on vss and 0.75 V of Vsg, as ``iin`` leaves
       it, reads 2021, 1757 and 1630 Ohm at -30, 27 and 85 C at tt (op runs outside the
       repository), so its resistance falls with temperature while the mirror's lag grows; the
       NMOS of the gate rises with temperature but starves at ss_cold, where code 0 has the least
       margin
