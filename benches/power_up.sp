rotiq front end from its operating point and from a supply ramp

.include ../ip/frontend.sp

.param vdd=3.3 dvdd=1.2
.param ramp=0

* supplies, held for the operating point and ramped from zero over 10 us for the power-up run
vavdd avdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vdvdd dvdd 0 pwl(0 {dvdd*(1-ramp)} 10u {dvdd})

* the sequencer's outputs in reset: precharge and integrator reset closed, dump open, trim code 16
rpre dvdd pre 1k
rrst dvdd rst 1k
rdump dump 0 1k
rtrim4 dvdd trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

isense 0 in 0
csense in 0 1p

xfrontend in out avdd 0 dvdd 0 trim4 trim3 trim2 trim1 trim0 pre dump rst trip frontend
xtripload tripload trip dvdd 0 sg13g2_buf_1
cout out 0 50f

.option reltol=1e-3
.nodeset v(xfrontend.vref)=2.1 v(in)=2.1 v(xfrontend.out_fast)=2.1

.control
set num_threads=1
option numdgt=7

* supplies from zero, read 30 us after the ramp ends
alterparam ramp=1
reset
tran 10n 40u uic
meas tran ramp_in_v find v(in) at=40u
meas tran ramp_vref_v find v(xfrontend.vref) at=40u
meas tran ramp_vth_v find v(xfrontend.vth) at=40u
meas tran ramp_vpre_v find v(xfrontend.vpre) at=40u
meas tran ramp_out_fast_v find v(xfrontend.out_fast) at=40u
meas tran ramp_supply_a find i(vavdd) at=40u
let ramp_supply_ua = -ramp_supply_a*1e6
print ramp_supply_ua

* operating point with the supplies held
alterparam ramp=0
reset
op
let op_in_v = v(in)
let op_vref_v = v(xfrontend.vref)
let op_vth_v = v(xfrontend.vth)
let op_vpre_v = v(xfrontend.vpre)
let op_out_fast_v = v(xfrontend.out_fast)
let op_supply_ua = -i(vavdd)*1e6
print op_in_v op_vref_v op_vth_v op_vpre_v op_out_fast_v op_supply_ua
quit
.endc

.end
