input: impedance at in at 10 MHz while it carries the mean dark current
.include ../top/coast_tick.spice
.include pins.spice
.param dly=2 en=1 thr=32

vdd vdd 0 {vdd}
ibias vdd ibias 20u
iin 0 in dc 1.32m ac 1
xchannel in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd 0 coast_tick
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 100meg
wrdata zin.txt v(in)
.endc
.end
