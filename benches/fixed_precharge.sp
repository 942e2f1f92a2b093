rotiq fixed precharge: one removal event at each of eight levels of the input node

.include ../ip/bias.sp
.include ../ip/phases.sp

.param vdd=3.3 dvdd=1.2
.param code=14 dwell=8u t_step=50n
.param level0=-200m level1=-100m level2=-50m level3=0 level4=2.3m level5=50m level6=100m level7=200m
.param trim4={floor(code/16)} trim3={floor(code/8)-2*floor(code/16)} trim2={floor(code/4)-2*floor(code/8)}
.param trim1={floor(code/2)-2*floor(code/4)} trim0={code-2*floor(code/2)}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

xbias avdd 0 vref ib_int ib_cmp ib_gm ib_flat bias
xintegrator_bias ib_int ib_int 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input node
* the levels follow each other every dwell, and each one ends with an event; the charge that the
* 1 kohm source delivers during the event is the packet, as in the core bench
* voffset has its positive node on hold_source, so a positive level puts in above vref
ehold hold_level 0 vref 0 1
voffset hold_source hold_level pwl(0 {level0} {dwell} {level0} {dwell+t_step} {level1}
+ {2*dwell} {level1} {2*dwell+t_step} {level2} {3*dwell} {level2} {3*dwell+t_step} {level3}
+ {4*dwell} {level3} {4*dwell+t_step} {level4} {5*dwell} {level4} {5*dwell+t_step} {level5}
+ {6*dwell} {level5} {6*dwell+t_step} {level6} {7*dwell} {level6} {7*dwell+t_step} {level7})
vmeasure hold_source hold_sense 0
rhold hold_sense in 1k
csense in 0 1p
cinput in 0 0.8p

* core under test
* replica_under_test carries a vref port, so that the replica and its fixed-precharge copy fit the same line
xreplica avdd 0 in vpre vth ib_gm ib_flat vref replica_under_test
xremoval avdd 0 in vpre pre_h pre_hb dump_h dump_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 removal
xphases avdd 0 dvdd 0 pre dump rst trim4 trim3 trim2 trim1 trim0 pre_h pre_hb dump_h dump_hb rst_h rst_hb
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 phases
cthreshold vth 0 30f

* sequencer timing at 50 MHz, one event 400 ns before the end of each level
vpre pre_source 0 pulse({dvdd} 0 {dwell-400n} 0.5n 0.5n 199.5n {dwell})
rpre pre_source pre 200
vdump dump_source 0 pulse(0 {dvdd} {dwell-380n} 0.5n 0.5n 159.5n {dwell})
rdump dump_source dump 200
vrst rst 0 0
vtrim4 trim4 0 {trim4*dvdd}
vtrim3 trim3 0 {trim3*dvdd}
vtrim2 trim2 0 {trim2*dvdd}
vtrim1 trim1 0 {trim1*dvdd}
vtrim0 trim0 0 {trim0*dvdd}

.save v(in) v(vpre) i(vmeasure)
.tran 0.5n {8*dwell}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fixed_precharge.txt v(in) v(vpre) i(vmeasure)
.endc

.end
