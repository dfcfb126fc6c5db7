.subckt ct_train_bad cathode cell
atrain %vd([drive 0]) ct_train_bad_wave
.model ct_train_bad_wave filesource (file="train_no_gain.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.ends ct_train_bad
