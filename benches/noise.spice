noise: output noise to 1 GHz at the default delay, over the peak of that transfer, sensor resistors included
.include ../top/coast_tick.spice
.include sipm.spice
.include pins.spice
.param dly=2 en=1 thr=32

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vcathode cathode 0 30
xsipm cathode in cell ct_sipm
itrain cathode cell dc 1.32m
iin 0 in dc 0 ac 1
xchannel in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd 0 coast_tick
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
ac dec 40 1meg 1g
wrdata transfer.txt v(xchannel.vo)
noise v(xchannel.vo) iin dec 40 1meg 1g 1
setplot noise1
wrdata spectrum.txt all
.endc
.end
