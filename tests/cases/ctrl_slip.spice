* ct_ctrl as rtl/netlist.py writes it, with x7 an or2 where a nor2 belongs: tb0 and t0 are wrong at every code
.subckt ct_ctrl dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 tap1 tap2 tap3 byp bypb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 b0 b1 b2 bb0 bb1 bb2 vdd vss
x0 thr5 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1
x1 thr1 vss vss vdd vdd bb1 sky130_fd_sc_hd__inv_1
x2 thr0 vss vss vdd vdd bb0 sky130_fd_sc_hd__inv_1
x3 thr2 vss vss vdd vdd bb2 sky130_fd_sc_hd__inv_1
x4 dly_en vss vss vdd vdd byp sky130_fd_sc_hd__inv_1
x5 thr5 thr4 vss vss vdd vdd tb1 sky130_fd_sc_hd__nor2_1
x6 tb1 vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
x7 thr3 t1 vss vss vdd vdd tb0 sky130_fd_sc_hd__or2_1
x8 tb0 vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
x9 thr4 vss vss vdd vdd n36 sky130_fd_sc_hd__inv_1
x10 thr3 vss vss vdd vdd n37 sky130_fd_sc_hd__inv_1
x11 n36 n37 tb3 vss vss vdd vdd t2 sky130_fd_sc_hd__o21ai_1
x12 t2 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1
x13 tb3 n36 vss vss vdd vdd t5 sky130_fd_sc_hd__nor2_1
x14 t5 vss vss vdd vdd tb5 sky130_fd_sc_hd__inv_1
x15 n37 tb5 vss vss vdd vdd t6 sky130_fd_sc_hd__nor2_1
x16 t6 vss vss vdd vdd tb6 sky130_fd_sc_hd__inv_1
x17 thr4 thr3 thr5 vss vss vdd vdd tb4 sky130_fd_sc_hd__o21ai_1
x18 tb4 vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1
x19 dly1 vss vss vdd vdd n38 sky130_fd_sc_hd__inv_1
x20 dly0 vss vss vdd vdd n39 sky130_fd_sc_hd__inv_1
x21 byp n38 n39 vss vss vdd vdd tap3 sky130_fd_sc_hd__nor3_1
x22 dly0 byp n38 vss vss vdd vdd tap2 sky130_fd_sc_hd__nor3_1
x23 dly1 byp n39 vss vss vdd vdd tap1 sky130_fd_sc_hd__nor3_1
x24 thr2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_1
x25 thr1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_1
x26 thr0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_1
x27 thr5 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
x28 dly_en vss vss vdd vdd bypb sky130_fd_sc_hd__buf_1

* wiring
cwn36 n36 vss 1f
cwn37 n37 vss 1f
cwn38 n38 vss 1f
cwn39 n39 vss 1f
.ends ct_ctrl
