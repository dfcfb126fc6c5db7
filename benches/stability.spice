stability: loop gain of the conveyor and of the tia by a Tian probe in each loop
.param dly=2 en=1 thr=32 idc=1.32m
.include loops.spice
