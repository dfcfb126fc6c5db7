.subckt ct_mean iout in vbn vbp vdd vss

* sink of the dark current's mean
* The source resistor flattens the sink's transconductance between no dark current and the full
* mean, which keeps the loop's time constant within 2 to 20 us at every corner.
xms iout ng ns vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs ns vss vss sky130_fd_pr__res_high_po w=5.73 l=1.5

* sink gate filter
xrg nc ng vss sky130_fd_pr__res_high_po w=0.35 l=100
xcg ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* integrator, a pmos pair in weak inversion
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 na iout tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 nc ref tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 nc na vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci nc vss sky130_fd_pr__cap_mim_m3_1 w=104 l=104

* replica of the dled input diode at 1/30, 20 uA
xmr0 ref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrc ref vrc ref_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr ref_s ref vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcr ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* replica cascode bias, as in the dled
xmvc vrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrvc vrc vrc_d vss sky130_fd_pr__res_high_po w=0.35 l=33.5
xmvd vrc_d vrc_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvc vrc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* shunt
* A small pmos with its source and well on iout lifts the shunt's gate once iout comes within a
* fixed step of in, and the nmos shunt then takes what the chain cannot carry. The gain of the pair
* keeps the onset sharp, so the shunt leaks only a few uA at the standing current.
xmsd gsh nsh iout iout sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsp gsh vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsh iout gsh vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* shunt reference, a diode of the sense device's kind whose source sits a fixed step under in
xrsh in nst vss sky130_fd_pr__res_high_po w=0.35 l=19
xmsr nsh nsh nst nst sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmss nsh vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsh nsh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring
cw0 iout vss 20f
cw1 tail vss 5f
cw2 na vss 5f
cw3 nc vss 10f
cw4 ref vss 5f
cw5 nsh vss 10f
cw6 gsh vss 5f
cw7 ng vss 5f
cw8 ns vss 10f
.ends ct_mean
