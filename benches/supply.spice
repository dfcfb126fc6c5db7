supply: a 20 mV peak-to-peak 40 MHz square on vdd with 1 ns edges, the sensor carrying 1.3 mA
.include ../top/coast_tick.spice
.include sipm.spice
.include pins.spice
.param dly=2 en=1 thr=32

* 30 ns quiet, then the square
vdd vdd 0 dc {vdd} pulse({vdd} {vdd+0.02} 30n 1n 1n 11.5n 25n)
ibias vdd ibias 20u
vcathode cathode 0 30
xsipm cathode in cell ct_sipm
itrain cathode cell dc 1.32m
iin 0 in dc 0 ac 0
xchannel in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd 0 coast_tick
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins

.control
set wr_singlescale
set wr_vecnames
save v(xchannel.vo) v(xchannel.xcore.vbl) @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]
op
echo "settled" > start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id] >> start.txt
tran 20p 130n
wrdata supply.txt v(xchannel.vo) v(xchannel.xcore.vbl)
echo "record supply" >> start.txt
print @m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id][0] @m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id][0] @m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id][0] >> start.txt
alterparam en=0
reset
alter iin ac = 1
ac dec 10 100k 10meg
wrdata rt.txt v(xchannel.vo)
.endc
.end
