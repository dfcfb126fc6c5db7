.subckt ct_disc inp inn hit vbn vbp vdd vss

* preamplifier: pfet_lvt pair folded into nmos cascodes, resistor loads to vdd
* 160 uA from vbp at 1 uA/um
xtail source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 60 x 0.35 keeps inp at 43 fF or less with ff at 85 C and 1.71 V, for 2.2 mV of offset sigma
* wells on the common source, so the gate-to-well charge follows the input by half
xinp fold1 inp source source sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinn fold2 inn source source sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 10 uA from vbp sets the sinks; L = 4 keeps their gm/ID near 4.3 for matching
* the 2 um diode's narrow-width threshold makes the sinks 140 uA, not 125
xsinkref sinkgate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkdiode sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 140 uA each: more than the pair gives one side 45 mV below the trip point, so no cascode turns off
xsink1 fold1 sinkgate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsink2 fold2 sinkgate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 5 uA into a long diode holds the folding nodes at 0.36 to 0.55 V, 50 mV or more above the sinks' saturation
xcascref cascodegate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascdiode cascodegate cascodegate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 60 uA each; small, since their drains are the preamplifier's output nodes
xcasc1 pre1 cascodegate fold1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasc2 pre2 cascodegate fold2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4.4 kOhm: gain 4 with a 0.1 ns pole, the outputs 0.27 V under vdd
xload1 vdd pre1 vss sky130_fd_pr__res_high_po w=1.41 l=18
xload2 vdd pre2 vss sky130_fd_pr__res_high_po w=1.41 l=18

* one-sided hysteresis
* 43 uA steered into fold2 reads as inp about 50 mV higher, above the 40 mV undershoot that follows
* a MIP once the shunt clips it at ss_cold; dumped to vss while hyst is low, so the source never
* turns off and fold2 sees only a small step when it switches
xhystsource hystsource vbp vdd vdd sky130_fd_pr__pfet_01v8 w=42.7 l=1 ad=12.38 as=12.38 pd=86.98 ps=86.98
xhyston fold2 hystb hystsource vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhystoff vss hyst hystsource vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage: resistor-loaded nmos pair, then a current-mirror comparator
* 60 uA from vbn at 5 uA/um
xtail2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 4 um^2 each: 0.6 mV at the input after the preamplifier's gain of 4
xgainp gain1 pre1 tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgainn gain2 pre2 tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 kOhm: gain 4, so 7.5 mV at the input steers the comparator pair
xload3 vdd gain1 vss sky130_fd_pr__res_high_po w=0.69 l=20
xload4 vdd gain2 vss sky130_fd_pr__res_high_po w=0.69 l=20
* 40 uA from vbn
xtail3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* small: their mismatch divides by the gain of 16 ahead of them
xcompp mirror gain1 tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcompn decide gain2 tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt, so that the mirror node sits at 0.85 to 1.2 V and the comparator pair keeps 0.4 V
xmirrord mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirroro decide mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output
* threshold near the mirror node's level, where decide sits at the trip point; decide rests
* at 0.5 V or less when low, so neither inverter draws static current
xoutan hitb decide vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutap hitb decide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* sized for the buf_2 input and 20 fF; the edge at hit is as fast as decide's, 0.3 to 0.4 ns
xoutbn hit hitb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xoutbp hit hitb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* hysteresis timer
* hit low: timer precharged to vdd; hit high: 10 uA mirrored from vbn ramps it down to the
* inverter's threshold, so the hold follows the bias current and not the corner's RC
xdisarmn disarm hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisarmp disarm hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xprecharge timer hit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimerswitch timer hit timersink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimersink timersink vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate capacitance, in inversion over the whole ramp, because the MIM capacitor moves 12 % either
* way with the cap corner
xtimerc vss timer vss vss sky130_fd_pr__nfet_01v8 w=8 l=5.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xexpiredn expired timer vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xexpiredp expired timer vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
* hyst = hit and not expired
xnora hyst disarm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorb hyst expired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorc norstack disarm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnord hyst expired norstack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhystbn hystb hyst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhystbp hystb hyst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates; source also carries the pair's well
cwsource source vss 20f
cwfold1 fold1 vss 5f
cwfold2 fold2 vss 5f
cwpre1 pre1 vss 2f
cwpre2 pre2 vss 2f
cwsinkgate sinkgate vss 2f
cwcascodegate cascodegate vss 2f
cwhystsource hystsource vss 2f
cwtail2 tail2 vss 3f
cwgain1 gain1 vss 2f
cwgain2 gain2 vss 2f
cwtail3 tail3 vss 2f
cwmirror mirror vss 2f
cwdecide decide vss 2f
cwhitb hitb vss 2f
cwdisarm disarm vss 2f
cwtimer timer vss 3f
cwtimersink timersink vss 1f
cwexpired expired vss 2f
cwhyst hyst vss 2f
cwhystb hystb vss 2f
cwnorstack norstack vss 1f

.ends ct_disc
