.subckt ct_conveyor in ins iout vri vbp vbn vdd vss

* common gate, lvt for headroom above iout, well on in against supply coupling
xmcg iout g in in sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=36 ad=5.8 as=5.8 pd=40.58 ps=40.58

* common-gate bias, 0.1 mA from vbp
xmib in vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* auxiliary amplifier: nmos pair at gm/ID 15, 0.45 mA a side, sensing in through its own kelvin pin ins
xma1 g ins tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma2 dm vri tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmat tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=36 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load at gm/ID 6 to keep its noise share low
xml1 g dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=28 ad=2.9 as=2.9 pd=20.58 ps=20.58
xml2 dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=28 ad=2.9 as=2.9 pd=20.58 ps=20.58

* dominant pole of the regulation loop, sets the crossover near 60 MHz with the sensor
xcc g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring
cw0 g vss 20f
cw1 tail vss 10f
cw2 dm vss 10f
cw3 in vss 50f
cw4 iout vss 30f
.ends ct_conveyor
