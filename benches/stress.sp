rotiq stress: the channel through reset and one removal event with every node saved

.include ../ip/frontend.sp
.include ../ip/channel.sp
.include ../ip/sequencer_cosim.sp

.param vdd=3.6 dvdd=1.32
.param i_sense=1u t_reset=200n t_stop=1.5u
.param trim4=0 trim3=1 trim2=1 trim1=1 trim0=0

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sensor
isense 0 in pwl(0 0 1n 0 2n {i_sense})
csense in 0 1p

* clock and controls through source impedances
vclock clock_source 0 pulse(0 {dvdd} 5n 0.5n 0.5n 9.5n 20n)
rclock clock_source clk 50
* clock line wire estimate
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {dvdd})
rreset reset_source rst_n 1k
venable enable_source 0 {dvdd}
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

* the run adds a .save of every circuit node, since .save all would also write the models' internal nodes
.option reltol=1e-3
.tran 1n {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata stress.txt all
.endc

.end
