* the channel with its two loops brought out: ins is the conveyor's sense input, fb the tia's feedback
.subckt coast_tick_core in ins hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vo fb vdd vss

xbias ibias vbn vbp vri vbl vdd vss ct_bias
xconveyor in ins iout vri vbp vbn vdd vss ct_conveyor
xmean iout in vbn vbp vdd vss ct_mean
xdled iout sum tap1 tap2 tap3 byp bypb vbp vbn vdd vss ct_dled
xtia sum vo fb vbl vbn vdd vss ct_tia
xdac sum t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 b0 b1 b2 bb0 bb1 bb2 vbp vbn vdd vss ct_dac
xdisc vo vbl hit vbn vbp vdd vss ct_disc
xctrl dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 tap1 tap2 tap3 byp bypb
+ t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 b0 b1 b2 bb0 bb1 bb2 vdd vss ct_ctrl

.ends coast_tick_core

.subckt coast_tick in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd vss
xcore in in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vo vo vdd vss coast_tick_core
.ends coast_tick
