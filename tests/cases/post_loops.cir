two-pole loops with known return ratios, broken by the stability bench's probes

* conveyor loop: 1 mS into 10k || 15.9155p (1 MHz), then -1 mS into 10k || 0.530516p (30 MHz), 10 MEG at the sense side
gc1 0 ca ins 0 1m
rc1 ca 0 10k
cc1 ca 0 15.9155p
gc2 in 0 ca 0 1m
rc2 in 0 10k
cc2 in 0 0.530516p
rcin ins 0 10meg
vconveyor in ins dc 0 ac 0
iconveyor 0 ins dc 0 ac 0

* tia loop: the same stages with poles at 1 MHz and 300 MHz
gt1 0 ta fb 0 1m
rt1 ta 0 10k
ct1 ta 0 15.9155p
gt2 vo 0 ta 0 1m
rt2 vo 0 10k
ct2 vo 0 53.0516f
rtin fb 0 10meg
vtia vo fb dc 0 ac 0
itia 0 fb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter vconveyor ac = 1
ac dec 40 100k 10g
wrdata conveyor_v.txt v(in) v(ins) i(vconveyor)
alter vconveyor ac = 0
alter iconveyor ac = 1
ac dec 40 100k 10g
wrdata conveyor_i.txt v(in) v(ins) i(vconveyor)
alter iconveyor ac = 0
alter vtia ac = 1
ac dec 40 100k 10g
wrdata tia_v.txt v(vo) v(fb) i(vtia)
alter vtia ac = 0
alter itia ac = 1
ac dec 40 100k 10g
wrdata tia_i.txt v(vo) v(fb) i(vtia)
.endc
.end
