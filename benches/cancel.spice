cancel: rms baseline at delay code 3 against the delay path disabled, on one dark train
.include ../top/coast_tick.spice
.include sipm.spice
.include pins.spice
.include $ROOT/build/trains/dark.spice
.param dly=3 en=1 thr=32

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vcathode cathode 0 30
xsipm cathode in cell ct_sipm
xtrain cathode cell ct_train_dark
iac 0 in dc 0 ac 0
xchannel in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd 0 coast_tick
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins

.control
set wr_singlescale
set wr_vecnames
save v(xchannel.vo) @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
op
echo "settled" > start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id] >> start.txt
tran 20p 250n 0 20p
wrdata on.txt v(xchannel.vo)
echo "record on" >> start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id][0] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id][0] >> start.txt
alterparam en=0
reset
save v(xchannel.vo) @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20p 250n 0 20p
wrdata off.txt v(xchannel.vo)
echo "record off" >> start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id][0] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id][0] >> start.txt
alter iac ac = 1
ac dec 10 100k 10meg
wrdata rt.txt v(xchannel.vo)
.endc
.end
