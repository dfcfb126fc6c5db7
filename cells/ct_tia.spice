.subckt ct_tia sum vo fb vbl vbn vdd vss

* local pmos bias, 50 uA, tail mirrors it 20 times
* L = 1 so that the tail current moves less with the supply, since the pair's
* common-mode rejection falls off above a few tens of MHz
xmb0 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=1 m=2 ad=4.8 as=4.8 pd=33.58 ps=33.58
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=1 m=40 ad=4.8 as=4.8 pd=33.58 ps=33.58

* input pair at gm/ID 10, wells on the tail
xma vo sum tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb nd vbl tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, diode on the vbl side so that vo inverts sum
xnb nd nd vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 m=5 ad=3.2 as=3.2 pd=22.58 ps=22.58
xna vo nd vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 m=5 ad=3.2 as=3.2 pd=22.58 ps=22.58

* feedback, Rf = 3 kOhm, from its own pin fb so that the loop can be opened
xrf fb sum vss sky130_fd_pr__res_high_po w=1.41 l=12
xcf fb sum sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wiring
cw0 tail vss 20f
cw1 nd vss 10f
cw2 vo vss 20f
cw3 sum vss 20f
cw4 pb vss 5f
.ends ct_tia
