.subckt ct_dled iin vss
xmd iin iin vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmz iin iin vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ct_dled
