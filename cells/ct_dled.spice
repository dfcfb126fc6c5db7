.subckt ct_dled iin sum tap1 tap2 tap3 byp bypb vbp vbn vdd vss

* input diode, wide-swing cascode, gm/ID 7 at 0.6 mA
xmd iin_s iin vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd iin vcn iin_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* direct copy, k = 1/2, sinks from sum
xmo sum_s gdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmco sum vcn sum_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* delayed copy, k = 1/2, a separate instance so that it mismatches the direct one
xml pd_s gdl vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* as wide as the direct cascode: a MIP drives both mains into triode, where a narrower cascode
* would leave this main less vds and the copies would part by 18 %
xmcl pd vcn pd_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inverting mirror 1:1, lvt at L = 0.5, mains and cascodes at gm/ID 6; wide-swing on both sides so that both mains see
* the same vsd at any current; every cascode well on its own source
xmp pd_m pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascodes as wide as the mains, since the output cascode's overlap from vcp reaches sum directly
xmcp pd vcp pd_m pd_m sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmq ps_out pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcq sum vcp ps_out ps_out sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output side ground capacitance
* pd and pd_m follow vdd and carry the delayed cascode's drain, the pd wiring and the cascode well
* to ground, so each supply edge adds their C dV/dt to the mirrored current. Capacitance on ps_out
* takes it back off the output. It also slows the mirror, and a larger one overshoots at ss_cold,
* where the mirror is fastest.
xcbal ps_out vss sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6

* nmos cascode bias: a cascode-density diode plus 0.35 V
xmbn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrbn vcn vcn_d vss sky130_fd_pr__res_high_po w=0.35 l=33.5
xmbnd vcn_d vcn_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbn vcn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pmos cascode bias: a cascode-density diode plus about 0.5 V below vdd, decoupled to vdd
* The drop gives the mains their Vdsat at ff and 85 C, where it is largest. The sink is
* long for a low gds and the capacitor's bottom plate sits on vdd, because any part of a supply edge
* that vcp misses reaches the mains' Vsd.
xmbp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbp vcp_d vcp vss sky130_fd_pr__res_high_po w=0.35 l=56
xmbpd vcp_d vcp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* direct gate
* The PMOS half carries the switch: its Vsg is iin's level, which vdd does not move. The NMOS half
* is small, because its Vgs follows vdd and at ss, 85 C and 1.71 V its body effect leaves it barely
* on, so that a wide one makes the delays follow vdd.
xsdn iin vdd rd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdp iin vss rd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56
* 7 um long: with the switch, it sets the code delays that the tap capacitors below are chosen for
xrd rd gdd vss sky130_fd_pr__res_high_po w=5.73 l=7
* stands for the inverting mirror's lag, so that the delayed copy trails at code 0 at every corner
xcd gdd vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* delayed gate: the same switch and resistor, then the code's capacitor
* code 2 long, because the noise row divides by its peak; code 3 just above it, for the cancellation ratio
xsln iin bypb rl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslp iin byp rl vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56
xrl rl gdl vss sky130_fd_pr__res_high_po w=5.73 l=7
xc1 gdl nc1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xs1 nc1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xc2 gdl nc2 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xs2 nc2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
xc3 gdl nc3 sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xs3 nc3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28

* disabled path: 500 kOhm and 4.4 pF, about 2.2 us, so the delayed copy carries only the mean
xrbig iin gdl vss sky130_fd_pr__res_high_po w=0.35 l=478
xcbig gdl nbig sky130_fd_pr__cap_mim_m3_1 w=46 l=46
xsbig nbig byp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ct_dled
