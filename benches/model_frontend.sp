rotiq model block run: the front end with the sequencer absent, driven by current steps

.include ../ip/frontend.sp
.param vdd=3.3 dvdd=1.2

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sensor: reset, a 1 uA ramp down, removal-sized steps up and down, a ramp back, then saturation low and high
isense 0 in pwl(0 0 400n 0 401n 1u 900n 1u 901n 0 1000n 0 1001n -50u 1010n -50u 1011n 0
+ 1200n 0 1201n 50u 1210n 50u 1211n 0 1400n 0 1401n -1u 1900n -1u 1901n 0
+ 2000n 0 2001n 2u 2800n 2u 2801n -2u 4100n -2u 4101n 0)
csense in 0 1p

* controls through source impedances: reset opens at 200 ns, precharge stays closed, dump open
vreset reset_source 0 pwl(0 {dvdd} 200n {dvdd} 202n 0)
rreset reset_source rst 1k
vpre pre_source 0 {dvdd}
rpre pre_source pre 1k
vdump dump_source 0 0
rdump dump_source dump 1k
vtrim4 trim4 0 0
vtrim3 trim3 0 {dvdd}
vtrim2 trim2 0 {dvdd}
vtrim1 trim1 0 {dvdd}
vtrim0 trim0 0 0

xfrontend in out avdd 0 dvdd 0 trim4 trim3 trim2 trim1 trim0 pre dump rst trip frontend
cout out 0 50f
ctrip trip 0 5f

* at the sign-off reltol of 1e-4 the operating point fails at ss_hot, and the transient that replaces it leaves
* the gigaohm vref filter about 0.1 V low and still moving; 1e-3 converges at every corner, as in the event deck
.option reltol=1e-3
.nodeset v(xfrontend.vref)=2.1 v(in)=2.1 v(xfrontend.out_fast)=2.1

.save v(in) v(out) v(xfrontend.out_fast) v(xfrontend.vref)
.tran 0.5n 4.2u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata frontend.txt v(in) v(out) v(xfrontend.out_fast) v(xfrontend.vref)
.endc
.end
