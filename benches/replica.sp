rotiq replica level shift at zero sensor current

.include ../ip/frontend.sp

.param vdd=3.3 dvdd=1.2

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

isense 0 in 0
csense in 0 1p

* idle: precharge closed, dump open, reset released
vpre pre 0 {dvdd}
vdump dump 0 0
vrst rst_source 0 pwl(0 {dvdd} 200n {dvdd} 201n 0)
rrst rst_source rst 200
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xfrontend in out avdd 0 dvdd 0 trim4 trim3 trim2 trim1 trim0 pre dump rst trip frontend
xtripload tripload trip dvdd 0 sg13g2_buf_1
cout out 0 50f

.tran 1n 1u
.meas tran v_in find v(in) at=1u
.meas tran v_ls find par('v(in)-v(xfrontend.vpre)') at=1u
.meas tran v_pre find v(xfrontend.vpre) at=1u
.meas tran vgs_in find par('v(in)-v(xfrontend.xreplica.shift_a)') at=1u
.meas tran vsg_p find par('v(xfrontend.xreplica.shift_b)-v(xfrontend.xreplica.shift_a)') at=1u
.meas tran drop_v find par('v(xfrontend.xreplica.shift_b)-v(xfrontend.xreplica.held)') at=1u
.meas tran vgs_out find par('v(xfrontend.xreplica.held)-v(xfrontend.vpre)') at=1u
.meas tran vth_shift find par('v(in)-v(xfrontend.vth)') at=1u

.end
