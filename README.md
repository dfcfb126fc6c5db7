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

The results of the last whole sign-off run, with each row's limit, typical and worst value, its
source and the run, are in `doc/results.rst`, which the datasheet includes. After
`signoff run signoff/channel.toml`, `make results` writes that file again from the run's
`build/signoff/channel/spec/` folder. The crossings that CI does not run are in `doc/crossings.rst`
(`make crossings`).

The whole `.ci/run` took 17.9 minutes in a clean clone of commit 6243052 on this machine's 8 cores
(pytest 19 s, then the sign-off runs of the channel and of the drawn core). In that run the longest
transient, a 250 ns record of the whole channel with the logic's transistors, took 75 s on one
thread while every core was busy.

## Use

On a fresh machine with the tools below, from a clone of this repository:

    make          # trains, the logic's netlist, the gm/ID tables, the drawn core's GDS
    make test     # pytest, then signoff run on every configuration in signoff/

`make demo` runs the timing bench at the typical corner and prints what the channel detected.
`make crossings` runs the crossings outside CI, and `make results` writes the results table from the
last whole sign-off run.

## Tools

The project needs ngspice (45), Yosys with read_slang, the sky130A kit under `$PDK_ROOT`, Python 3.11
with NumPy, pytest and gdstk, and `signoff`, the sign-off command installed on the machine. `signoff run`
judges every row of `signoff/channel.toml` at its corners and ends with one line: only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block |
| top/ | the channel, included by every deck |
| rtl/ | ct_ctrl in SystemVerilog and the script that synthesises it to a SPICE netlist |
| layout/ | the gdstk script that draws ct_dled (`make layout`) and the script of its picture |
| benches/ | ngspice decks, the bench SiPM and the pin drivers |
| ct/ | trains, measurements, the timing bench command and the results tables (Python) |
| sizing/ | gm/ID and delay tables from ngspice (`make sizing`) and the scripts that size from them, run from that folder |
| signoff/ | the configurations (the channel, and the drawn core on its own), the copies of the locked limits, and the open items |
| crossings/ | the configuration of the crossings run outside CI (`make crossings`) |
| tests/ | pytest cases and their inputs |
| doc/ | datasheet, design review, design notes |
