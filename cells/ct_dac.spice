.subckt ct_dac sum t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 b0 b1 b2 bb0 bb1 bb2 vbp vbn vdd vss

* cascode bias
xrrep vdd vrep vss sky130_fd_pr__res_high_po w=0.35 l=63.4
xmrep vcas vcas vrep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsink vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=2 ad=0.5 as=0.5 pd=4.02 ps=4.02
* vcas is decoupled to vdd so that the source drains follow the supply through its 1 ns edges and
* their junctions to the well stay quiet
xccas vcas vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Each cell's source is one device of its units' total width, so a single mismatch draw spreads as
* that many separate units would, and the channel's transient runs twice as fast. The switch wells
* sit on their own sources, so that sum sees no junction to vdd. The off switches are of minimum
* width, because in an on cell the off switch's gate sits at the logic high and its overlap carries
* every supply edge into the cell's node and on into sum.

* thermometer cell t0, 8 lsb
xt0s t0src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27.12 l=3 nf=8 ad=7.86 as=7.86 pd=58.88 ps=58.88
xt0c t0mid vcas t0src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt0on sum tb0 t0mid t0mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0off vss t0 t0mid t0mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwt0src t0src vdd 3f
cwt0mid t0mid vss 1f

* thermometer cell t1, 8 lsb
xt1s t1src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27.12 l=3 nf=8 ad=7.86 as=7.86 pd=58.88 ps=58.88
xt1c t1mid vcas t1src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1on sum tb1 t1mid t1mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1off vss t1 t1mid t1mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwt1src t1src vdd 3f
cwt1mid t1mid vss 1f

* thermometer cell t2, 8 lsb
xt2s t2src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27.12 l=3 nf=8 ad=7.86 as=7.86 pd=58.88 ps=58.88
xt2c t2mid vcas t2src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2on sum tb2 t2mid t2mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2off vss t2 t2mid t2mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwt2src t2src vdd 3f
cwt2mid t2mid vss 1f

* thermometer cell t3, 8 lsb
xt3s t3src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27.12 l=3 nf=8 ad=7.86 as=7.86 pd=58.88 ps=58.88
xt3c t3mid vcas t3src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3on sum tb3 t3mid t3mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3off vss t3 t3mid t3mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwt3src t3src vdd 3f
cwt3mid t3mid vss 1f

* thermometer cell t4, 8 lsb
xt4s t4src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27.12 l=3 nf=8 ad=7.86 as=7.86 pd=58.88 ps=58.88
xt4c t4mid vcas t4src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4on sum tb4 t4mid t4mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4off vss t4 t4mid t4mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwt4src t4src vdd 3f
cwt4mid t4mid vss 1f

* thermometer cell t5, 8 lsb
xt5s t5src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27.12 l=3 nf=8 ad=7.86 as=7.86 pd=58.88 ps=58.88
xt5c t5mid vcas t5src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt5on sum tb5 t5mid t5mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5off vss t5 t5mid t5mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwt5src t5src vdd 3f
cwt5mid t5mid vss 1f

* thermometer cell t6, 8 lsb
xt6s t6src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27.12 l=3 nf=8 ad=7.86 as=7.86 pd=58.88 ps=58.88
xt6c t6mid vcas t6src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt6on sum tb6 t6mid t6mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6off vss t6 t6mid t6mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwt6src t6src vdd 3f
cwt6mid t6mid vss 1f

* binary cell b2, 4 lsb
xb2s b2src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.56 l=3 nf=4 ad=3.93 as=3.93 pd=29.44 ps=29.44
xb2c b2mid vcas b2src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2on sum bb2 b2mid b2mid sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb2off vss b2 b2mid b2mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwb2src b2src vdd 2f
cwb2mid b2mid vss 1f

* binary cell b1, 2 lsb
xb1s b1src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.78 l=3 nf=2 ad=1.97 as=1.97 pd=14.72 ps=14.72
xb1c b1mid vcas b1src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1on sum bb1 b1mid b1mid sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb1off vss b1 b1mid b1mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwb1src b1src vdd 1f
cwb1mid b1mid vss 1f

* binary cell b0, 1 lsb
xb0s b0src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.39 l=3 nf=1 ad=0.98 as=0.98 pd=7.36 ps=7.36
xb0c b0mid vcas b0src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0on sum bb0 b0mid b0mid sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb0off vss b0 b0mid b0mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwb0src b0src vdd 1f
cwb0mid b0mid vss 1f

* pedestal, 12 uA from vbn
* The mirror pair's residual into sum moves by about 25 uA over the corners and crossings and by
* about 50 uA over the mismatch samples at tt. 12 uA centres that spread in the DAC's 63 codes.
xmped sum vbn vss vss sky130_fd_pr__nfet_01v8 w=3.83 l=2 ad=1.11 as=1.11 pd=8.24 ps=8.24

* wiring
cwsum sum vss 10f
cwcas vcas vss 5f
cwrep vrep vdd 1f

.ends ct_dac
