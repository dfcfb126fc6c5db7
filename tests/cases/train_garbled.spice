.subckt ct_train_bad cathode cell
atrain %vd([drive 0]) ct_train_bad_wave
.model ct_train_bad_wave filesource (file="train_garbled.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
gtrain cathode cell drive 0 1m
.ends ct_train_bad
