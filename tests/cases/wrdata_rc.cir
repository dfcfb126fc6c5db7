wrdata fixtures from an rc low-pass, 1 kOhm and 1 nF
* run in this folder: ngspice -b wrdata_rc.cir

.subckt rc in
r1 in vo 1k
c1 vo 0 1n
.ends rc

vin in 0 dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)
xdut in rc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1k 10meg
wrdata wrdata_ac.txt v(xdut.vo) db(v(xdut.vo))
tran 0.1u 5u
wrdata wrdata_tran.txt v(xdut.vo) i(vin)
unset wr_singlescale
wrdata wrdata_two_scales.txt v(xdut.vo) i(vin)
.endc

.end
