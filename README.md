# coast-tick

coast-tick is one SiPM timing front-end channel in SKY130 for the readout chip of a LYSO crystal
timing layer at a collider. It takes the sensor's anode current at `in` and gives a leading-edge
discriminator output `hit`. A current-mode dark-count cancellation filter (DLED) adds to each pulse
an inverted copy of itself, delayed by a programmable RC network, so that each dark-count pulse
collapses into a short spike and the pile-up of the sensor's 7.8 ns single-cell tails no longer moves
the baseline. The circuits are hand-written SPICE on the kit's 1.8 V devices, sized by Python from
gm/ID and delay tables that ngspice generates.

```
           ibias (20 uA from the bench)                  thr0..5 dly0 dly1 dly_en
                |                                                  |
            ct_bias (vbn vbp vri vbl)                          ct_ctrl (sky130_fd_sc_hd cells)
                                                                   | tap, bypass and DAC selects
 SiPM  in  +-------------+ iout +----------------------------+ sum +--------+ vo  +---------+
 anode --->| ct_conveyor |----->| ct_dled                    |---->| ct_tia |---->| ct_disc |--> hit
           | regulated   |      | NMOS mirror pair, k = 1/2  |  ^  | Rf, Cf | vbl | 3 stages|
           | PMOS CG     |      | direct copy sinks from sum |  |  +--------+---->| timed   |
           +-------------+      | delayed copy: RC, then a   |  |                 +---------+
                                | PMOS mirror sources it     |  +-- ct_dac (6 bits into sum)
                                +----------------------------+
```

## Results

Figures at the typical corner from the whole run `signoff run signoff/channel.toml` of the commit
that adds this table, on the schematic with estimated wire loads (no layout is drawn yet). The status
covers every corner (tt, ss_hot, ss_cold, ff_cold); `doc/datasheet.rst` gives each row's worst value.

| Row | Limit | tt | Status over the corners |
|---|---|---|---|
| function_tt, function: one MIP in 55 GHz dark | 1 firing | 1 | met |
| timing: firing after the MIP starts | 0 to 5 ns | 2.73 ns | met |
| timing_threshold | 60 to 66 p.e. | 62.3 p.e. | met |
| cancellation: code 3 over disabled | 0.5 or less | 0.235 | met |
| cancellation_mismatch: 10 samples at tt | 0.5 or less | 0.25 at worst | met |
| delay_lowest: code 0 | 0.25 ns or less | 0.126 ns | met |
| delay_highest: code 3 | 0.45 ns or more | 0.746 ns | met |
| delay_monotonic: smallest step | 0.001 ns or more | 0.192 ns | met |
| input_impedance at 10 MHz | 20 Ohm or less | 2.97 Ohm | met |
| noise (ss_hot only) | 3 uA or less | 4.18 uA at ss_hot | not met, pending |
| supply_coupling | 2 uA or less | 14.2 uA | not met, pending |
| power (tt only) | 10 mW or less | 9.08 mW | met |
| conveyor_stability | 45 deg or more | 64.1 deg | met |
| tia_stability | 45 deg or more | 82.9 deg | met |
| model_agreement, toa_jitter (stretch) | 15 %, 30 ps | not measured | pending: no model yet |
| logic_bench, logic_reset, logic_slack, logic_routing | 0, 0, 0 ns, 0 | not measured | pending: no bench or flow yet |
| function_code0 (own row): two MIPs at delay code 0 | 2 firings | 2 | 4 at ss_cold, pending |
| disc_offset (own row): trip point sigma, 10 samples | 5 p.e. or less | 3.08 p.e. | met |
| dac_monotonic, dac_dnl (own rows) | monotonic, 0.5 LSB | monotonic, 0.23 LSB | met |
| disc_delay, disc_hold, disc_input (own rows) | 1.5 ns, 25 to 40 ns, 50 fF | 1.05 ns, 32.0 ns, 45.1 fF | met |

The longest transient, a 250 ns record of the whole channel with the logic's transistors, takes
47 s on one thread. The whole `.ci/run` took 8.2 minutes in a clean clone on this machine's 8 cores
(pytest 29 s, then the sign-off run).

## Use

On a fresh machine with the tools below, from a clone of this repository:

    make          # trains, the logic's netlist, the gm/ID tables
    make test     # pytest, then signoff run on every configuration in signoff/

`make demo` runs the timing bench at the typical corner and prints what the channel detected.

## Tools

The project needs ngspice (45), Yosys with read_slang, the sky130A kit under `$PDK_ROOT`, Python 3.11
with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. `signoff run`
judges every row of `signoff/channel.toml` at its corners and ends with one line: only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block |
| top/ | the channel, included by every deck |
| rtl/ | ct_ctrl in SystemVerilog and the script that synthesises it to a SPICE netlist |
| benches/ | ngspice decks, the bench SiPM and the pin drivers |
| ct/ | trains, measurements and the timing bench command (Python) |
| sizing/ | gm/ID and delay tables from ngspice (`make sizing`) and the scripts that size from them, run from that folder |
| signoff/ | the configuration, the copy of the locked limits, and the open items |
| tests/ | pytest cases and their inputs |
| doc/ | datasheet, design review, design notes |
