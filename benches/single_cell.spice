.include sipm.spice
.include pins.spice
.include $ROOT/build/trains/single.spice
.param dly=0 en=0 thr=32

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vcathode cathode 0 30
xsipm cathode in cell ct_sipm
xtrain cathode cell ct_train_single
xchannel in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd 0 coast_tick
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins

* the disabled run gives the direct copy; each code's run subtracted from it gives that code's delayed copy
.control
set wr_singlescale
set wr_vecnames
save v(xchannel.vo) @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
op
echo "settled" > start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id] >> start.txt
tran 5p 30n 0 10p
wrdata direct.txt v(xchannel.vo)
echo "record direct" >> start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id][0] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id][0] >> start.txt
alterparam en=1
alterparam dly=0
reset
save v(xchannel.vo) @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5p 30n 0 10p
wrdata code0.txt v(xchannel.vo)
echo "record code0" >> start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id][0] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id][0] >> start.txt
alterparam dly=1
reset
save v(xchannel.vo) @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5p 30n 0 10p
wrdata code1.txt v(xchannel.vo)
echo "record code1" >> start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id][0] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id][0] >> start.txt
alterparam dly=2
reset
save v(xchannel.vo) @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5p 30n 0 10p
wrdata code2.txt v(xchannel.vo)
echo "record code2" >> start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id][0] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id][0] >> start.txt
alterparam dly=3
reset
save v(xchannel.vo) @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5p 30n 0 10p
wrdata code3.txt v(xchannel.vo)
echo "record code3" >> start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id][0] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id][0] >> start.txt
.endc
.end
