* chip pins: code bits through 1 kOhm, hit loaded by a kit buffer and 20 fF
.subckt ct_pins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd

vdly0 ndly0 0 {vdd*(dly-2*floor(dly/2))}
rdly0 ndly0 dly0 1k
vdly1 ndly1 0 {vdd*floor(dly/2)}
rdly1 ndly1 dly1 1k
ven nen 0 {vdd*en}
ren nen dly_en 1k
vthr0 nthr0 0 {vdd*(thr-2*floor(thr/2))}
rthr0 nthr0 thr0 1k
vthr1 nthr1 0 {vdd*(floor(thr/2)-2*floor(thr/4))}
rthr1 nthr1 thr1 1k
vthr2 nthr2 0 {vdd*(floor(thr/4)-2*floor(thr/8))}
rthr2 nthr2 thr2 1k
vthr3 nthr3 0 {vdd*(floor(thr/8)-2*floor(thr/16))}
rthr3 nthr3 thr3 1k
vthr4 nthr4 0 {vdd*(floor(thr/16)-2*floor(thr/32))}
rthr4 nthr4 thr4 1k
vthr5 nthr5 0 {vdd*floor(thr/32)}
rthr5 nthr5 thr5 1k

xload hit 0 0 vdd vdd hit_out sky130_fd_sc_hd__buf_2
cload hit 0 20f

.ends ct_pins
