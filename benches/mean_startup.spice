mean_startup: the dled diode's current from a 1 us ramp of vdd, with the full dark mean and with none
.include ../top/coast_tick.spice
.include sipm.spice
.include pins.spice
.param dly=2 en=1 thr=32 idark=1.32m

vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias 20u
* the sensor's bias comes up with the supply, since a 30 V step would charge its 36 pF through in
vcathode cathode 0 pwl(0 0 1u 30)
xsipm cathode in cell ct_sipm
itrain cathode cell dc {idark}
xchannel in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd 0 coast_tick
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins

.control
set wr_singlescale
set wr_vecnames
save @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1u 800u 0 0.5u uic
let diode = @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] - @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] - @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata dark_startup.txt diode
alterparam idark=0
reset
save @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1u 800u 0 0.5u uic
let diode = @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] - @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] - @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata zero_startup.txt diode
.endc
.end
