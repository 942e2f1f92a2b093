comparator delay and hysteresis on falling ramps through the threshold

.param vdd=3.3 dvdd=1.2
.param vth=1.1
.include ../ip/bias.sp
.include ../ip/comparator.sp
* the stdcell netlist is found through the sourcepath set by the kit .spiceinit
.include sg13g2_stdcell.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias with its other outputs loaded
xbias avdd 0 vref ib_int ib_cmp ib_gm ib_flat bias
xload_int ib_int ib_int 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xload_gm ib_gm ib_gm 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xload_flat ib_flat ib_flat 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
cvref vref 0 0.1p

* threshold, driven like the replica follower output
vthreshold threshold 0 {vth}
rthreshold threshold inn 20k
cinn inn 0 20f

* inp: fast fall at 2 mV/ns, slow rise at 0.02 mV/ns, slow fall at 0.02 mV/ns
vramp ramp 0 pwl(0 {vth+0.02} 50n {vth+0.02} 80n {vth-0.04}
+ 150n {vth-0.04} 170n {vth-0.002} 670n {vth+0.008} 690n {vth+0.02}
+ 700n {vth+0.02} 710n {vth+0.003} 720n {vth+0.003} 1020n {vth-0.003} 1050n {vth-0.003})
rramp ramp inp 1k
cinp inp 0 50f

vsense_avdd avdd comparator_avdd 0
xcomparator comparator_avdd 0 dvdd 0 inp inn ib_cmp trip comparator
xbuffer buffered trip dvdd 0 sg13g2_buf_1
cbuffered buffered 0 5f

.control
save v(inp) v(inn) v(trip) v(dvdd) vsense_avdd#branch vdvdd#branch
tran 0.1n 1050n 0 0.2n

let half = v(dvdd)[0] / 2
let difference = v(inp) - v(inn)

* every result is preset because a failed meas keeps the old value. a missing edge leaves a delay
* of 1 ms or a hysteresis of 1 V.
let tcross_fast = 0
let trip_fast = 1e-3
let trip_release = 1
let tcross_slow = 0
let trip_slow = 1e-3
let vrelease = 1
let vtrip = 0
meas tran tcross_fast when difference=0 fall=1
meas tran trip_fast when v(trip)=$&half rise=1 from=50n to=150n
meas tran trip_release when v(trip)=$&half fall=1 from=170n to=690n
meas tran tcross_slow when difference=0 fall=1 from=720n
meas tran trip_slow when v(trip)=$&half rise=1 from=720n
meas tran vrelease find difference at=$&trip_release
meas tran vtrip find difference at=$&trip_slow
meas tran iavdd avg vsense_avdd#branch from=20n to=45n
meas tran idvdd avg vdvdd#branch from=20n to=45n

let delay_ns = (trip_fast - tcross_fast) * 1e9
let delay_slow_ns = (trip_slow - tcross_slow) * 1e9
let hysteresis_mv = (vrelease - vtrip) * 1e3
let supply_ua = iavdd * 1e6
let dvdd_ua = -idvdd * 1e6
echo "delay_ns = $&delay_ns"
echo "delay_slow_ns = $&delay_slow_ns"
echo "hysteresis_mv = $&hysteresis_mv"
echo "supply_ua = $&supply_ua"
echo "dvdd_ua = $&dvdd_ua"
.endc

.end
