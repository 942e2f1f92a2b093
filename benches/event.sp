rotiq channel event bench

.include ../ip/frontend.sp
.include ../ip/channel.sp
.include ../ip/sequencer_cosim.sp

.param vdd=3.3 dvdd=1.2
.param i_sense=100n t_on=1n t_off=1 q_xray=0 t_xray=500n x_width=60n t_reset=200n t_stop=2u
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param t_en_low=1 t_en_high=2

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sensor: held current, x-ray charge pulse, 1 pF
isense 0 in pwl(0 0 {t_on} 0 {t_on+1n} {i_sense} {t_off} {i_sense} {t_off+1n} 0)
ixray 0 in pulse(0 {q_xray/x_width} {t_xray} 1n 1n {x_width-1n} 1)
csense in 0 1p

* clock and controls through source impedances
vclock clock_source 0 pulse(0 {dvdd} 5n 0.5n 0.5n 9.5n 20n)
rclock clock_source clk 50
* clock line wire estimate
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {dvdd})
rreset reset_source rst_n 1k
* en is low from t_en_low to t_en_high, which by default lie after every run
venable enable_source 0 pwl(0 {dvdd} {t_en_low} {dvdd} {t_en_low+2n} 0 {t_en_high} 0 {t_en_high+2n} {dvdd})
renable enable_source en 1k

* trim code
vtrim4 trim4_source 0 {trim4*dvdd}
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 {trim3*dvdd}
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 {trim2*dvdd}
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 {trim1*dvdd}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {trim0*dvdd}
rtrim0 trim0_source trim0 1k

xchannel in out avdd 0 dvdd 0 clk rst_n en trim4 trim3 trim2 trim1 trim0
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ovf channel

* readout load
cout out 0 50f
ccount11 count11 0 5f
ccount10 count10 0 5f
ccount9 count9 0 5f
ccount8 count8 0 5f
ccount7 count7 0 5f
ccount6 count6 0 5f
ccount5 count5 0 5f
ccount4 count4 0 5f
ccount3 count3 0 5f
ccount2 count2 0 5f
ccount1 count1 0 5f
ccount0 count0 0 5f
covf ovf 0 5f

.save v(in) v(out) v(xchannel.xfrontend.out_fast) v(xchannel.xfrontend.vth) v(xchannel.trip) v(xchannel.pre)
+ v(xchannel.dump) v(xchannel.rst) v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5)
+ v(count4) v(count3) v(count2) v(count1) v(count0)
* reltol 1e-3 moved the packet of a 1 uA event by 0.01 % against 1e-4 and runs 1.6 times faster
.option reltol=1e-3
* at ss with rppd bcs and MIM wcs the operating point fails without a start near the reference
.nodeset v(xchannel.xfrontend.vref)=2.2 v(in)=2.2 v(xchannel.xfrontend.out_fast)=2.2
.tran 1n {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata event.txt v(in) v(out) v(xchannel.xfrontend.out_fast) v(xchannel.xfrontend.vth) v(xchannel.trip)
+ v(xchannel.pre) v(xchannel.dump) v(xchannel.rst) v(count11) v(count10) v(count9) v(count8) v(count7) v(count6)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc

.end
