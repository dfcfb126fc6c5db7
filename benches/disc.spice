* bench disc, the discriminator alone
.include ../cells/ct_disc.spice

.param vdd=1.8

vvdd vdd 0 {vdd}

* bias diodes at the densities of vbn (5 uA/um) and vbp (1 uA/um), and the load, on their own supply
vaux aux 0 {vdd}
ibn aux vbn 20u
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 20u
xmbp vbp vbp aux aux sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* inp - inn, all in mV:
*   0 to 50 ns      -45, the baseline
*   50 ns           step to +7.5 (delay), held while the timer runs out (hold), back to -45 at 150 ns
*   200 ns          step to +20 to fire, 202 ns jump to -25 and fall at 1 mV/ns to -60 (release
*                   inside the hysteresis window, which every corner holds for 25 ns or more);
*                   the falling delay makes this read about 0.8 mV beyond the static release
*   0.3 to 2.3 us   slow rise from -60 to +20 (trip)
*   2.4 to 3.4 us   slow fall from +20 to -60, long after the timer ran out (late release)
vinn inn 0 0.75
vinp inp 0 dc 0.705 ac 1 pwl(0 0.705 50n 0.705 50.02n 0.7575 150n 0.7575 150.02n 0.705
+ 200n 0.705 200.02n 0.77 202n 0.77 202.02n 0.725 237n 0.69 300n 0.69 2300n 0.77 2400n 0.77 3400n 0.69 3450n 0.69)

xdisc inp inn hit vbn vbp vdd 0 ct_disc
xbuf hit 0 0 aux aux out sky130_fd_sc_hd__buf_2
chit hit 0 20f

.control
ac lin 1 100meg 100meg
let cin_ff = -imag(i(vinp)) / (2 * pi * 100e6) * 1e15
echo "cin_ff = $&cin_ff"

tran 20p 3450n 0 0.5n
let half = v(vdd)[0] / 2
let diff = (v(inp) - v(inn)) * 1000
meas tran tstep when v(inp)=0.75 rise=1
meas tran tfire when v(hit)=half rise=1
meas tran thold when v(xdisc.hyst)=half fall=1
meas tran idd avg i(vvdd) from=30n to=49n
meas tran iddfire avg i(vvdd) from=52n to=80n
meas tran twindow when v(hit)=half rise=1 from=200n to=300n
meas tran release find diff when v(hit)=half fall=1 from=200n to=300n
meas tran trelease when v(hit)=half fall=1 from=200n to=300n
meas tran trip find diff when v(hit)=half rise=1 from=300n to=2300n
meas tran late find diff when v(hit)=half fall=1 from=2400n to=3450n

let delay_ns = (tfire - tstep) * 1e9
let hold_ns = (thold - tfire) * 1e9
let trip_mv = trip
let release_mv = release
let hyst_mv = trip - release
let release_late_mv = late
let release_after_ns = (trelease - twindow) * 1e9
let idd_ua = -idd * 1e6
let idd_fired_ua = -iddfire * 1e6

echo "trip_mv = $&trip_mv"
echo "release_mv = $&release_mv"
echo "hyst_mv = $&hyst_mv"
echo "release_late_mv = $&release_late_mv"
echo "release_after_ns = $&release_after_ns"
echo "hold_ns = $&hold_ns"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "idd_fired_ua = $&idd_fired_ua"
.endc

.end
