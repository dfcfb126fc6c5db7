power: mean supply current at the mean dark current
.include ../top/coast_tick.spice
.include sipm.spice
.include pins.spice
.param dly=2 en=1 thr=32

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vcathode cathode 0 30
xsipm cathode in cell ct_sipm
itrain cathode cell dc 1.32m
xchannel in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd 0 coast_tick
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins

* the pin drivers and the hit load are bench parts: their supply is vdd too, but at a static code they draw nothing
.control
set wr_singlescale
set wr_vecnames
save i(vdd) @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
op
echo "settled" > start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id] >> start.txt
tran 20p 20n
wrdata power.txt i(vdd)
echo "record power" >> start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id][0] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id][0] >> start.txt
.endc
.end
