.subckt ct_bias ibias vbn vbp vri vbl vdd vss

* nmos reference, 5 uA/um
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrvbn ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=9.5
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pmos reference, 1 uA/um, decoupled to vdd
xmn1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vri, a diode and 10 uA in 51 kOhm, filtered
xmp2 nri vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrri nri nrid vss sky130_fd_pr__res_high_po w=0.35 l=48.6
xmn2 nrid nrid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrrif nri vri vss sky130_fd_pr__res_high_po w=0.35 l=95
xcvri vri vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* vbl, 10 uA in 75 kOhm, filtered
xmp3 nbl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrbl nbl vss vss sky130_fd_pr__res_high_po w=0.35 l=71.5
xrblf nbl vbl vss sky130_fd_pr__res_high_po w=0.35 l=95
xcvbl vbl vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wiring
cw0 vbp vss 5f
cw1 nri vss 5f
cw2 nrid vss 5f
cw3 nbl vss 5f
.ends ct_bias
