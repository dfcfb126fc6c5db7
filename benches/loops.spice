.include ../top/coast_tick.spice
.include sipm.spice
.include pins.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vcathode cathode 0 30
xsipm cathode in cell ct_sipm
itrain cathode cell dc {idc}
xcore in ins hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vo fb vdd 0 coast_tick_core
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins

* probes: a series source from the driving side to the driven side, and a current into the driven side
vconveyor in ins dc 0 ac 0
iconveyor 0 ins dc 0 ac 0
vtia vo fb dc 0 ac 0
itia 0 fb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter vconveyor ac = 1
ac dec 40 100k 10g
wrdata conveyor_v.txt v(in) v(ins) i(vconveyor)
alter vconveyor ac = 0
alter iconveyor ac = 1
ac dec 40 100k 10g
wrdata conveyor_i.txt v(in) v(ins) i(vconveyor)
alter iconveyor ac = 0
alter vtia ac = 1
ac dec 40 100k 10g
wrdata tia_v.txt v(vo) v(fb) i(vtia)
alter vtia ac = 0
alter itia ac = 1
ac dec 40 100k 10g
wrdata tia_i.txt v(vo) v(fb) i(vtia)
.endc
.end
