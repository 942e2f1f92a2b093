bias ringing after a 10 fC kick into its vgs-over-r loop

.param vdd=3.3 dvdd=1.2
.include ../ip/bias.sp

vavdd avdd 0 {vdd}
xbias avdd 0 vref ib_int ib_cmp ib_gm ib_flat bias

* receiving diodes
xload_int ib_int ib_int 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xload_cmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xload_gm ib_gm ib_gm 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xload_flat ib_flat ib_flat 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
cvref vref 0 0.1p

* the kick, 10 uA for 1 ns into the high-impedance node of the loop
ikick 0 xbias.fb pulse(0 10u 500n 0.1n 0.1n 0.9n 1)

.control
save v(xbias.fb) v(ib_flat)
tran 0.5n 2.5u
meas tran fb_high max v(xbias.fb) from=1.5u to=2.5u
meas tran fb_low min v(xbias.fb) from=1.5u to=2.5u
meas tran flat_high max v(ib_flat) from=1.5u to=2.5u
meas tran flat_low min v(ib_flat) from=1.5u to=2.5u
let ringing_mv = (fb_high - fb_low) * 1e3
let flat_ringing_mv = (flat_high - flat_low) * 1e3
echo "ringing_mv = $&ringing_mv"
echo "flat_ringing_mv = $&flat_ringing_mv"
.endc

.end
