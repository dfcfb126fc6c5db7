stability: loop gains with 3 mA into in, on the rising edge of a MIP
.param dly=2 en=1 thr=32 idc=3m
.include loops.spice
