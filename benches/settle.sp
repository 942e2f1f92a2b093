rotiq removal settling at zero sensor current

.include ../ip/frontend.sp

.param vdd=3.0 dvdd=1.08
.param t_open=600n t_close=620n t_hold=1u

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sensor at zero current; an x-ray of one packet first brings out_fast down to the threshold,
* where a removal starts in operation, so that the step stays inside the output swing
isense 0 in 0
ixray 0 in pulse(0 {500f/60n} 400n 1n 1n 59n 1)
csense in 0 1p

* removal phases from logic-level sources with real edges
vpre pre_source 0 pwl(0 {dvdd} {t_open} {dvdd} {t_open+0.5n} 0)
rpre pre_source pre 200
vdump dump_source 0 pwl(0 0 {t_close} 0 {t_close+0.5n} {dvdd} {t_close+t_hold} {dvdd} {t_close+t_hold+0.5n} 0)
rdump dump_source dump 200
vrst rst_source 0 pwl(0 {dvdd} 300n {dvdd} 300.5n 0)
rrst rst_source rst 200

* trim code 16
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xfrontend in out avdd 0 dvdd 0 trim4 trim3 trim2 trim1 trim0 pre dump rst trip frontend
xtripload tripload trip dvdd 0 sg13g2_buf_1
cout out 0 50f

.save v(xfrontend.xremoval.plate) v(dump) v(in)
.tran 0.1n {t_close+t_hold+20n}
.meas tran plate_final find v(xfrontend.xremoval.plate) at={t_close+t_hold}
.meas tran plate_start find v(xfrontend.xremoval.plate) at={t_close}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.txt v(xfrontend.xremoval.plate) v(dump)
.endc

.end
