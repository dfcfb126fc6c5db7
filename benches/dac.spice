* bench dac, static transfer of the threshold DAC over its 64 codes
.include ../cells/ct_dac.spice

.param vdd=1.8

vvdd vdd 0 {vdd}
vsum sum 0 0.75

* bias diodes at the densities of vbn (5 uA/um) and vbp (1 uA/um), both at L = 1
ibias vdd vbn 20u
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbm vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* code decoder, rounded so that a swept value a hair below an integer still decodes right
vcode code 0 0
bt0 t0 0 v = v(code) > 7.5 ? {vdd} : 0
bt1 t1 0 v = v(code) > 15.5 ? {vdd} : 0
bt2 t2 0 v = v(code) > 23.5 ? {vdd} : 0
bt3 t3 0 v = v(code) > 31.5 ? {vdd} : 0
bt4 t4 0 v = v(code) > 39.5 ? {vdd} : 0
bt5 t5 0 v = v(code) > 47.5 ? {vdd} : 0
bt6 t6 0 v = v(code) > 55.5 ? {vdd} : 0
bbit0 b0 0 v = (v(code) + 0.5) / 2 - floor((v(code) + 0.5) / 2) > 0.5 ? {vdd} : 0
bbit1 b1 0 v = (v(code) + 0.5) / 4 - floor((v(code) + 0.5) / 4) > 0.5 ? {vdd} : 0
bbit2 b2 0 v = (v(code) + 0.5) / 8 - floor((v(code) + 0.5) / 8) > 0.5 ? {vdd} : 0
btb0 tb0 0 v = {vdd} - v(t0)
btb1 tb1 0 v = {vdd} - v(t1)
btb2 tb2 0 v = {vdd} - v(t2)
btb3 tb3 0 v = {vdd} - v(t3)
btb4 tb4 0 v = {vdd} - v(t4)
btb5 tb5 0 v = {vdd} - v(t5)
btb6 tb6 0 v = {vdd} - v(t6)
bbitb0 bb0 0 v = {vdd} - v(b0)
bbitb1 bb1 0 v = {vdd} - v(b1)
bbitb2 bb2 0 v = {vdd} - v(b2)

xdac sum t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 b0 b1 b2 bb0 bb1 bb2 vbp vbn vdd 0 ct_dac

.control
dc vcode 0 63 1

* net current into sum, positive where the DAC sources
let net = i(vsum)
let span = net[63] - net[0]
let lsb = span / 63
let step = net[1,63] - net[0,62]
let dnl = abs(step / lsb - 1)
let inl = abs((net - net[0]) / lsb - v(code))
let smallest = vecmin(step)
let lsb_ua = lsb * 1e6
let dnl_max_lsb = vecmax(dnl)
let inl_max_lsb = vecmax(inl)
let pedestal_ua = -net[0] * 1e6
let fullscale_ua = net[63] * 1e6
let monotonic = 0
if smallest > 0
  let monotonic = 1
end

echo "lsb_ua = $&lsb_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "pedestal_ua = $&pedestal_ua"
echo "fullscale_ua = $&fullscale_ua"
echo "monotonic = $&monotonic"
.endc

.end
