.subckt ct_conveyor in ins iout vri vbp vbn vdd vss

* common gate, well on in
xmcg iout g in in sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=36 ad=5.8 as=5.8 pd=40.58 ps=40.58

* common-gate bias, 0.7 mA, cascoded
* The cascode is wide for a low Vsg, which leaves xmib 0.2 V of Vsd at 1.71 V and -30 C. With less,
* its output conductance carried the supply edge into in.
xmib nib vbi vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=39 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic in vbc nib nib sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58

* The cascode's source is held to vss and its gate is quiet against vss, so the bias source's
* drain and gate capacitance to vdd no longer reach in through a junction.
xcib nib vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* bias source reference, 20 uA, decoupled to vdd
* 3.2 pF, because xmib's overlap to the quiet nib holds vbi back by a few percent of each supply
* edge, and the diode takes several ns to bring it back
xmbi vbi vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd vbi vbi vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbi vdd vbi sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* cascode gate, a replica of the cascode whose source sits 0.22 V above in
xmbx nbx vbi vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrbx nbx in vss sky130_fd_pr__res_high_po w=0.35 l=22
xmbr vbc vbc nbx nbx sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmbc vbc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbx nbx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* auxiliary pair, ins is the kelvin sense of in
* m=40, gm/ID about 22, for a lower input noise voltage
xma1 p1 ins tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma2 p2 vri tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmat tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=36 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair cascodes
* The fold nodes follow vdd by about 0.15 V/V. Without these the pair's gate-drain capacitance
* carried that into vri, whose 3.2 pF then moved in and the sensor with it.
xmk1 f1 vrc p1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2 f2 vrc p2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair cascode gate, vri through 3.4 MOhm
* The filter holds what the cascodes couple into it for the length of a supply edge. The pair keeps
* about 0.12 V of Vds in weak inversion, which is enough, and the cascode makes its output conductance
* of no account. A level taken from in instead (nbx) closed a second loop at a few hundred kHz.
xrrc vri vrc vss sky130_fd_pr__res_high_po w=0.35 l=600
xcrc vrc vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* fold sources
xmf1 f1 vfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf2 f2 vfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold cascodes
* The gates sit on a ground-referenced level and the wells on the fold nodes, so that no node
* around g follows vdd. Whatever the fold sources inject reaches g from both sides and cancels.
xmc1 g vcf f1 f1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 dn vcf f2 f2 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nmos mirror load
* lvt, W/L = 7 for a low gm and so less noise into g; a standard device this narrow
* lifts dn until xmc2 falls into triode at ff, 85 C and 1.71 V
* L = 0.5 rather than 1, because the mirrored half must keep up with the fold sources' share
* of a supply edge for it to cancel at g
xmn1 g dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmn2 dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

* fold source bias, filtered and decoupled to vdd
* rc filter ahead of the gates, because the slower mirror cancels less of the common noise
xmfs vfbd vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmfd vfbd vfbd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrfb vfbd vfb vss sky130_fd_pr__res_high_po w=0.35 l=21
* 12.8 pF, so that vfb follows a supply edge against the fold sources' overlap to f1 and f2
xcfb vdd vfb sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* cascode bias, a replica of g filtered to vss
* A level 0.06 V above vri from its own diode and resistor, less the Vsg of a device at the
* common gate's density, puts vcf about 0.1 V above g at every corner. The fold sources then keep
* their Vsd at ss and -30 C and the cascodes theirs at ff and 85 C, which a follower of vri could
* not do at both.
xmgs nq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrgq nq nqd vss sky130_fd_pr__res_high_po w=0.35 l=58.6
xmgd nqd nqd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmgr ncfr ncfr nq nq sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmgk ncfr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcff ncfr vcf vss sky130_fd_pr__res_high_po w=0.35 l=95
xccf vcf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* clamp bias
xmcs ncl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcl ncl vss vss sky130_fd_pr__res_high_po w=0.35 l=126
xccl ncl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* floor on g
* When a MIP drives the common gate into triode, the loop would pull g to vss and then take tens
* of ns to come back. The clamp holds g near 0.4 V at tt, a level the loop needs only above 3.5 mA.
xmcl vdd ncl g vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* dominant pole of the regulation loop
* 2.6 pF, because the pair cascodes deliver the whole of the pair's current to the fold nodes and so
* raise the loop gain by about a quarter
xcc g vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9

* wiring
cw0 g vss 20f
cw1 tail vss 10f
cw2 f1 vss 10f
cw3 f2 vss 10f
cw4 dn vss 5f
cw5 in vss 50f
cw6 iout vss 30f
cw7 vfb vss 5f
cw15 vfbd vss 5f
cw8 ncl vss 5f
cw9 ncfr vss 5f
cw10 nq vss 5f
cw20 nqd vss 5f
cw11 nib vss 10f
cw12 vbi vss 5f
cw13 vbc vss 5f
cw14 nbx vss 5f
cw16 p1 vss 10f
cw17 p2 vss 10f
cw18 vrc vss 5f
.ends ct_conveyor
