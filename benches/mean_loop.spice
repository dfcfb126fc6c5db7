mean_loop: return ratio of the dark-current mean loop with the full dark mean and with none
.include ../top/coast_tick.spice
.include sipm.spice
.include pins.spice
.param dly=2 en=1 thr=32 idark=1.32m

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vcathode cathode 0 30
xsipm cathode in cell ct_sipm
itrain cathode cell dc {idark}
xchannel in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd 0 coast_tick
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins

* The loop is measured without being cut. A current into the integrating node gives v1 with the
* loop closed, then v2 with iout held at ac ground so that nothing returns, and the return ratio is
* v2/v1 - 1. The short is 1 fF in the first run.
iprobe 0 xchannel.xcore.xmean.nc dc 0 ac 1
cshort xchannel.xcore.iout 0 1f

.control
set wr_singlescale
set wr_vecnames
op
let standing_dark_ma = 1e3 * (@m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] - @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] - @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id])
let shunt_dark_ua = 1e6 * (@m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] + @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id])
print standing_dark_ma shunt_dark_ua
ac dec 20 1 10meg
wrdata dark_closed.txt v(xchannel.xcore.xmean.nc) v(xchannel.xcore.xmean.ng)
alter cshort = 1
ac dec 20 1 10meg
wrdata dark_open.txt v(xchannel.xcore.xmean.nc)

alter cshort = 1f
alterparam idark=0
reset
op
let standing_zero_ma = 1e3 * (@m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] - @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] - @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id])
let shunt_zero_ua = 1e6 * (@m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] + @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id])
print standing_zero_ma shunt_zero_ua
ac dec 20 1 10meg
wrdata zero_closed.txt v(xchannel.xcore.xmean.nc) v(xchannel.xcore.xmean.ng)
alter cshort = 1
ac dec 20 1 10meg
wrdata zero_open.txt v(xchannel.xcore.xmean.nc)
.endc
.end
