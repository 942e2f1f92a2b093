rotiq phases stress: the up-shifters alone with their switch gates, every input toggled at AVDD 3.6 V

.include sg13g2_stdcell.spice
.include ../ip/phases.sp

.param vdd=3.6 dvdd=1.32
.param edge=0.1n

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* control sources
* each feeds a kit buffer through 1 kohm, as the sequencer's outputs pass sg13g2_buf_1 before the block.
* event in order, dump before pre opens, pre back before dump opens, both at once, then rst and the trim bits
vpre pre_source 0 pwl(0 {dvdd} 40n {dvdd} {40n+edge} 0 120n 0 {120n+edge} {dvdd}
+ 170n {dvdd} {170n+edge} 0 190n 0 {190n+edge} {dvdd}
+ 240n {dvdd} {240n+edge} 0 270n 0 {270n+edge} {dvdd})
vdump dump_source 0 pwl(0 0 60n 0 {60n+edge} {dvdd} 100n {dvdd} {100n+edge} 0
+ 150n 0 {150n+edge} {dvdd} 210n {dvdd} {210n+edge} 0
+ 240n 0 {240n+edge} {dvdd} 270n {dvdd} {270n+edge} 0)
vrst rst_source 0 pwl(0 {dvdd} 20n {dvdd} {20n+edge} 0 300n 0 {300n+edge} {dvdd})
vtrim4 trim4_source 0 pwl(0 0 330n 0 {330n+edge} {dvdd} 410n {dvdd} {410n+edge} 0)
vtrim3 trim3_source 0 pwl(0 0 340n 0 {340n+edge} {dvdd} 420n {dvdd} {420n+edge} 0)
vtrim2 trim2_source 0 pwl(0 0 350n 0 {350n+edge} {dvdd} 430n {dvdd} {430n+edge} 0)
vtrim1 trim1_source 0 pwl(0 0 360n 0 {360n+edge} {dvdd} 440n {dvdd} {440n+edge} 0)
vtrim0 trim0_source 0 pwl(0 0 370n 0 {370n+edge} {dvdd} 450n {dvdd} {450n+edge} 0)

rpre pre_source pre_a 1k
rdump dump_source dump_a 1k
rrst rst_source rst_a 1k
rtrim4 trim4_source trim4_a 1k
rtrim3 trim3_source trim3_a 1k
rtrim2 trim2_source trim2_a 1k
rtrim1 trim1_source trim1_a 1k
rtrim0 trim0_source trim0_a 1k

xbuffer_pre pre pre_a dvdd 0 sg13g2_buf_1
xbuffer_dump dump dump_a dvdd 0 sg13g2_buf_1
xbuffer_rst rst rst_a dvdd 0 sg13g2_buf_1
xbuffer_trim4 trim4 trim4_a dvdd 0 sg13g2_buf_1
xbuffer_trim3 trim3 trim3_a dvdd 0 sg13g2_buf_1
xbuffer_trim2 trim2 trim2_a dvdd 0 sg13g2_buf_1
xbuffer_trim1 trim1 trim1_a dvdd 0 sg13g2_buf_1
xbuffer_trim0 trim0 trim0_a dvdd 0 sg13g2_buf_1

xphases avdd 0 dvdd 0 pre dump rst trim4 trim3 trim2 trim1 trim0
+ pre_h pre_hb dump_h dump_hb rst_h rst_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 phases

* switch gates
* the devices that the outputs drive in the removal array and the integrator, at their sizes there
.subckt trim_unit plate gate avss
xcap plate bottom cap_cmim w=1.64u l=1.64u
xswitch bottom gate avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends trim_unit

xcmain0 plate 0 cap_cmim w=5.36u l=5.36u
xcmain1 plate 0 cap_cmim w=5.36u l=5.36u
xcmain2 plate 0 cap_cmim w=5.36u l=5.36u
xcmain3 plate 0 cap_cmim w=5.36u l=5.36u
xunit4_0 plate trim_h4 0 trim_unit
xunit4_1 plate trim_h4 0 trim_unit
xunit4_2 plate trim_h4 0 trim_unit
xunit4_3 plate trim_h4 0 trim_unit
xunit4_4 plate trim_h4 0 trim_unit
xunit4_5 plate trim_h4 0 trim_unit
xunit4_6 plate trim_h4 0 trim_unit
xunit4_7 plate trim_h4 0 trim_unit
xunit4_8 plate trim_h4 0 trim_unit
xunit4_9 plate trim_h4 0 trim_unit
xunit4_10 plate trim_h4 0 trim_unit
xunit4_11 plate trim_h4 0 trim_unit
xunit4_12 plate trim_h4 0 trim_unit
xunit4_13 plate trim_h4 0 trim_unit
xunit4_14 plate trim_h4 0 trim_unit
xunit4_15 plate trim_h4 0 trim_unit
xunit3_0 plate trim_h3 0 trim_unit
xunit3_1 plate trim_h3 0 trim_unit
xunit3_2 plate trim_h3 0 trim_unit
xunit3_3 plate trim_h3 0 trim_unit
xunit3_4 plate trim_h3 0 trim_unit
xunit3_5 plate trim_h3 0 trim_unit
xunit3_6 plate trim_h3 0 trim_unit
xunit3_7 plate trim_h3 0 trim_unit
xunit2_0 plate trim_h2 0 trim_unit
xunit2_1 plate trim_h2 0 trim_unit
xunit2_2 plate trim_h2 0 trim_unit
xunit2_3 plate trim_h2 0 trim_unit
xunit1_0 plate trim_h1 0 trim_unit
xunit1_1 plate trim_h1 0 trim_unit
xunit0_0 plate trim_h0 0 trim_unit
xmpre plate pre_h vpre 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdump plate dump_hb in avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset out_fast rst_hb in avdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vpre and the input node held where the channel holds them
vvpre vpre_source 0 0.3
rvpre vpre_source vpre 1k
cvpre vpre 0 2p
vin in_source 0 2.1
rin in_source in 10k
cin in 0 1p
cfeedback out_fast in 500f
rout_fast out_fast in_source 100k

* wire estimates
cwire_pre_h pre_h 0 5f
cwire_pre_hb pre_hb 0 5f
cwire_dump_h dump_h 0 5f
cwire_dump_hb dump_hb 0 5f
cwire_rst_h rst_h 0 5f
cwire_rst_hb rst_hb 0 5f
cwire_trim_h4 trim_h4 0 5f
cwire_trim_h3 trim_h3 0 5f
cwire_trim_h2 trim_h2 0 5f
cwire_trim_h1 trim_h1 0 5f
cwire_trim_h0 trim_h0 0 5f

* every circuit node of the block and its loads; a plain save also writes the models' internal nodes,
* about 1100 columns. a node that the block gains must be added here, or the measurement fails
.save v(avdd) v(dump) v(dump_h) v(dump_hb) v(dvdd) v(in)
.save v(out_fast) v(plate) v(pre) v(pre_h) v(pre_hb) v(rst)
.save v(rst_h) v(rst_hb) v(trim0) v(trim1) v(trim2) v(trim3)
.save v(trim4) v(trim_h0) v(trim_h1) v(trim_h2) v(trim_h3) v(trim_h4)
.save v(vpre) v(xphases.dump_gate) v(xphases.dump_gate_soft) v(xphases.dump_b) v(xphases.dump_b_soft) v(xphases.dump_high) v(xphases.dump_high_soft)
.save v(xphases.dump_late) v(xphases.dump_low) v(xphases.dump_low_soft) v(xphases.dump_soft) v(xphases.pre_gate) v(xphases.pre_gate_soft)
.save v(xphases.pre_hb_soft) v(xphases.pre_high) v(xphases.pre_high_soft) v(xphases.pre_late) v(xphases.pre_low) v(xphases.pre_low_soft)
.save v(xphases.pre_soft) v(xphases.rst_b) v(xphases.rst_b_soft) v(xphases.rst_high) v(xphases.rst_high_soft) v(xphases.trim_hb0) v(xphases.trim_hb1)
.save v(xphases.trim_hb2) v(xphases.trim_hb3) v(xphases.trim_hb4) v(xphases.trim_hb_soft0) v(xphases.trim_hb_soft1) v(xphases.trim_hb_soft2)
.save v(xphases.trim_hb_soft3) v(xphases.trim_hb_soft4) v(xphases.trim_high0) v(xphases.trim_high1) v(xphases.trim_high2) v(xphases.trim_high3)
.save v(xphases.trim_high4) v(xphases.trim_high_soft0) v(xphases.trim_high_soft1) v(xphases.trim_high_soft2) v(xphases.trim_high_soft3) v(xphases.trim_high_soft4)
.save v(xphases.xnor_dump.middle) v(xphases.xnor_pre.middle) v(xphases.xshift_dump.drop_high) v(xphases.xshift_dump.drop_low) v(xphases.xshift_dump.in_b) v(xphases.xshift_dump.in_d)
.save v(xphases.xshift_dump.in_m) v(xphases.xshift_dump.low) v(xphases.xshift_pre.drop_high) v(xphases.xshift_pre.drop_low) v(xphases.xshift_pre.in_b) v(xphases.xshift_pre.in_d)
.save v(xphases.xshift_pre.in_m) v(xphases.xshift_pre.low) v(xphases.xshift_rst.drop_high) v(xphases.xshift_rst.drop_low) v(xphases.xshift_rst.in_b) v(xphases.xshift_rst.in_d)
.save v(xphases.xshift_rst.in_m) v(xphases.xshift_rst.low) v(xphases.xshift_trim0.drop_high) v(xphases.xshift_trim0.drop_low) v(xphases.xshift_trim0.in_b) v(xphases.xshift_trim0.in_d)
.save v(xphases.xshift_trim0.in_m) v(xphases.xshift_trim0.low) v(xphases.xshift_trim1.drop_high) v(xphases.xshift_trim1.drop_low) v(xphases.xshift_trim1.in_b) v(xphases.xshift_trim1.in_d)
.save v(xphases.xshift_trim1.in_m) v(xphases.xshift_trim1.low) v(xphases.xshift_trim2.drop_high) v(xphases.xshift_trim2.drop_low) v(xphases.xshift_trim2.in_b) v(xphases.xshift_trim2.in_d)
.save v(xphases.xshift_trim2.in_m) v(xphases.xshift_trim2.low) v(xphases.xshift_trim3.drop_high) v(xphases.xshift_trim3.drop_low) v(xphases.xshift_trim3.in_b) v(xphases.xshift_trim3.in_d)
.save v(xphases.xshift_trim3.in_m) v(xphases.xshift_trim3.low) v(xphases.xshift_trim4.drop_high) v(xphases.xshift_trim4.drop_low) v(xphases.xshift_trim4.in_b) v(xphases.xshift_trim4.in_d)
.save v(xphases.xshift_trim4.in_m) v(xphases.xshift_trim4.low) v(xunit0_0.bottom) v(xunit1_0.bottom) v(xunit1_1.bottom) v(xunit2_0.bottom)
.save v(xunit2_1.bottom) v(xunit2_2.bottom) v(xunit2_3.bottom) v(xunit3_0.bottom) v(xunit3_1.bottom) v(xunit3_2.bottom)
.save v(xunit3_3.bottom) v(xunit3_4.bottom) v(xunit3_5.bottom) v(xunit3_6.bottom) v(xunit3_7.bottom) v(xunit4_0.bottom)
.save v(xunit4_1.bottom) v(xunit4_2.bottom) v(xunit4_3.bottom) v(xunit4_4.bottom) v(xunit4_5.bottom) v(xunit4_6.bottom)
.save v(xunit4_7.bottom) v(xunit4_8.bottom) v(xunit4_9.bottom) v(xunit4_10.bottom) v(xunit4_11.bottom) v(xunit4_12.bottom)
.save v(xunit4_13.bottom) v(xunit4_14.bottom) v(xunit4_15.bottom)
.save v(xphases.rail) v(xphases.floor)
.tran 0.1n 480n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata phases_stress.txt all
.endc

.end
