rotiq channel power with the sequencer as stdcell transistors

.include ../ip/frontend.sp
.include ../build/synth/sequencer.spice

.param vdd=3.3 dvdd=1.2

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sensor: idle, then 1 uA from 0.6 us
isense 0 in pwl(0 0 600n 0 601n 1u)
csense in 0 1p

* clock and controls through source impedances
vclock clock_source 0 pulse(0 {dvdd} 5n 0.5n 0.5n 9.5n 20n)
rclock clock_source clk 50
* clock line wire estimate; without it the step control fails on clk
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 300n 0 302n {dvdd})
rreset reset_source rst_n 1k
venable enable_source 0 {dvdd}
renable enable_source en 1k

* trim code 16
vtrim4 trim4_source 0 {dvdd}
rtrim4 trim4_source trim4 1k
vtrim0 trim_low 0 0
rtrim3 trim_low trim3 1k
rtrim2 trim_low trim2 1k
rtrim1 trim_low trim1 1k
rtrim0 trim_low trim0 1k

xfrontend in out avdd 0 dvdd 0 trim4 trim3 trim2 trim1 trim0 pre dump rst trip frontend
xsequencer dvdd 0 clk rst_n en trip pre dump rst
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ovf sequencer_gates

* readout loads
cout out 0 50f
ccount count0 0 5f
covf ovf 0 5f

* the run window is one event period at 1 uA (500 fC / 1 uA), from just before the first event
* reltol 1e-3 as in the event deck: at tt the total moved by 0.02 % against 1e-4 and the run takes half the time
.option reltol=1e-3
.tran 1n 1.7u
.meas tran avdd_idle avg i(vavdd) from=350n to=600n
.meas tran dvdd_idle avg i(vdvdd) from=350n to=600n
.meas tran avdd_run avg i(vavdd) from=1.1u to=1.6u
.meas tran dvdd_run avg i(vdvdd) from=1.1u to=1.6u
.meas tran idle_mw param='-(vdd*avdd_idle+dvdd*dvdd_idle)*1e3'
.meas tran run_mw param='-(vdd*avdd_run+dvdd*dvdd_run)*1e3'
.meas tran logic_uw param='-dvdd*dvdd_run*1e6'
.meas tran total_mw param='max(idle_mw,run_mw)'

.end
