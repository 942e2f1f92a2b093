bias start-up from a 1 us supply ramp

.param vdd=3.3 dvdd=1.2
.include ../ip/bias.sp

* supply ramp
vramp supply 0 pwl(0 0 1u {vdd})
rsupply supply avdd 1

xbias avdd 0 vref ib_int ib_cmp ib_gm ib_flat bias

* receiving diodes
vsense_int ib_int load_int 0
xload_int load_int load_int 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xload_cmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xload_gm ib_gm ib_gm 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
vsense_flat ib_flat load_flat 0
xload_flat load_flat load_flat 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
cvref vref 0 0.1p

.control
save vsense_int#branch vsense_flat#branch vramp#branch vref
tran 10n 20u 0 20n

meas tran ifinal find vsense_int#branch at=20u
meas tran iflat find vsense_flat#branch at=20u
meas tran vfinal find v(vref) at=20u
meas tran isupply find vramp#branch at=20u
let ilow = 0.99 * ifinal
let ihigh = 1.01 * ifinal

* both times are preset because a failed meas keeps the old value. a bias that has not started
* by the end of the run gives no band to cross, so its time is the run's length, which fails the limit.
let tlow = 20u
let thigh = 0
let ipeak = 0
if ifinal > 1u
  meas tran tlow when vsense_int#branch=$&ilow cross=last
  meas tran ipeak max vsense_int#branch
end
if ipeak > ihigh
  meas tran thigh when vsense_int#branch=$&ihigh cross=last
end
let tsettle = tlow
if thigh > tlow
  let tsettle = thigh
end

let time_us = tsettle * 1e6
let ib_int_ua = ifinal * 1e6
let ib_flat_ua = iflat * 1e6
let vref_v = vfinal
let supply_ua = -isupply * 1e6
echo "time_us = $&time_us"
echo "ib_int_ua = $&ib_int_ua"
echo "ib_flat_ua = $&ib_flat_ua"
echo "vref_v = $&vref_v"
echo "supply_ua = $&supply_ua"
.endc

.end
