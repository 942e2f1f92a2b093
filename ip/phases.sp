.subckt phases avdd avss dvdd dvss pre dump rst trim4 trim3 trim2 trim1 trim0
+ pre_h pre_hb dump_h dump_hb rst_h rst_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0

* inner rails
* the hv stages run from rail, a pmos threshold below avdd, and the drives of the pmos switch gates,
* whose bodies sit on avdd, fall only to floor. an edge kicks a held node some 10 mV past the level
* that holds it, and both levels sit far enough inside avss and avdd to absorb that
xrail rail rail avdd avdd sg13_hv_pmos w=20u l=0.4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xc_rail rail avss cap_cmim w=15u l=15u $ 340 fF
xbleed floor avss rail rail sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 1 uA, keeps both levels off the rails when idle
xr_floor floor avss avss rppd w=0.5u l=290u $ 150 kohm
xfloor floor floor avss avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ takes the charge of a falling drive
xc_floor floor avss cap_cmim w=20u l=20u $ 600 fF

* break-before-make pair
* each phase listens to the other's final drive, which is not softened, so break-before-make holds at the switch gates
xshift_pre rail avss dvdd dvss pre pre_high phases_shift
xsoft_pre_high avss pre_high pre_high_soft phases_soft
xinv_pre_in rail avss pre_high_soft pre_low phases_inv
xsoft_pre_low avss pre_low pre_low_soft phases_soft
xnor_pre rail avss pre_low_soft dump_h dump_late pre_gate phases_nor
xsoft_pre_gate avss pre_gate pre_gate_soft phases_soft
xinv_pre_b rail avss pre_gate_soft pre_hb phases_inv
xsoft_pre_hb avss pre_hb pre_hb_soft phases_soft
xinv_pre rail avss pre_hb_soft pre_h phases_inv
xsoft_pre avss pre_h pre_soft phases_soft
xinv_pre_late rail avss pre_soft pre_late phases_inv

xshift_dump rail avss dvdd dvss dump dump_high phases_shift
xsoft_dump_high avss dump_high dump_high_soft phases_soft
xinv_dump_in rail avss dump_high_soft dump_low phases_inv
xsoft_dump_low avss dump_low dump_low_soft phases_soft
xnor_dump rail avss dump_low_soft pre_h pre_late dump_gate phases_nor
xsoft_dump_gate avss dump_gate dump_gate_soft phases_soft
xinv_dump_b rail avss dump_gate_soft dump_b phases_inv
xdrive_dump_b rail floor avss dump_gate_soft dump_hb phases_drive
xsoft_dump_b avss dump_b dump_b_soft phases_soft
xinv_dump rail avss dump_b_soft dump_h phases_inv
xsoft_dump avss dump_h dump_soft phases_soft
xinv_dump_late rail avss dump_soft dump_late phases_inv

* integrator reset
xshift_rst rail avss dvdd dvss rst rst_high phases_shift
xsoft_rst_high avss rst_high rst_high_soft phases_soft
xinv_rst_b rail avss rst_high_soft rst_b phases_inv
xdrive_rst_b rail floor avss rst_high_soft rst_hb phases_drive
xsoft_rst_b avss rst_b rst_b_soft phases_soft
xinv_rst rail avss rst_b_soft rst_h phases_inv

* trim bits
xshift_trim4 rail avss dvdd dvss trim4 trim_high4 phases_shift
xsoft_trim_high4 avss trim_high4 trim_high_soft4 phases_soft
xinv_trim_b4 rail avss trim_high_soft4 trim_hb4 phases_inv
xsoft_trim_hb4 avss trim_hb4 trim_hb_soft4 phases_soft
xinv_trim4 rail avss trim_hb_soft4 trim_h4 phases_inv

xshift_trim3 rail avss dvdd dvss trim3 trim_high3 phases_shift
xsoft_trim_high3 avss trim_high3 trim_high_soft3 phases_soft
xinv_trim_b3 rail avss trim_high_soft3 trim_hb3 phases_inv
xsoft_trim_hb3 avss trim_hb3 trim_hb_soft3 phases_soft
xinv_trim3 rail avss trim_hb_soft3 trim_h3 phases_inv

xshift_trim2 rail avss dvdd dvss trim2 trim_high2 phases_shift
xsoft_trim_high2 avss trim_high2 trim_high_soft2 phases_soft
xinv_trim_b2 rail avss trim_high_soft2 trim_hb2 phases_inv
xsoft_trim_hb2 avss trim_hb2 trim_hb_soft2 phases_soft
xinv_trim2 rail avss trim_hb_soft2 trim_h2 phases_inv

xshift_trim1 rail avss dvdd dvss trim1 trim_high1 phases_shift
xsoft_trim_high1 avss trim_high1 trim_high_soft1 phases_soft
xinv_trim_b1 rail avss trim_high_soft1 trim_hb1 phases_inv
xsoft_trim_hb1 avss trim_hb1 trim_hb_soft1 phases_soft
xinv_trim1 rail avss trim_hb_soft1 trim_h1 phases_inv

xshift_trim0 rail avss dvdd dvss trim0 trim_high0 phases_shift
xsoft_trim_high0 avss trim_high0 trim_high_soft0 phases_soft
xinv_trim_b0 rail avss trim_high_soft0 trim_hb0 phases_inv
xsoft_trim_hb0 avss trim_hb0 trim_hb_soft0 phases_soft
xinv_trim0 rail avss trim_hb_soft0 trim_h0 phases_inv
.ends phases

.subckt phases_shift rail avss dvdd dvss in high

* gate drives on dvdd
* both rise fast and fall slowly, so the pull-down that takes over is on before the other lets go
* and a released node is already being pulled up when its pull-down gate falls
xlv_n in_b in dvss dvss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlv_p in_b in dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlv_n_middle in_m in dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlv_p_middle in_m in dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlv_n_delayed in_d in_m dvss dvss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlv_p_delayed in_d in_m dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_hold_b in_b dvss cap_cmim w=2.6u l=2.6u $ 10 fF, keeps the weak pull-down from letting in_b be kicked below dvss
xc_hold_d in_d dvss cap_cmim w=2.6u l=2.6u

* cascoded pull-downs
* the cascode turns off as its source is kicked up, so a rising pull-down gate cannot lift a node that sits at rail
xn_low drop_low in_d avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide to beat the pmos on 1.08 V of gate drive
xc_low low rail drop_low avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_high drop_high in_b avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc_high high rail drop_high avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch
xp_low low high rail rail sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so it loses at 3.6 V, ss, cold, and small to couple little into the other side
xp_high high low rail rail sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk_low low high avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds avss while the pull-down lets go
xk_high high low avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc_slow_low low avss cap_cmim w=3.6u l=3.6u $ 20 fF, slows the fall that the other side's pmos couples in
xc_slow_high high avss cap_cmim w=3.6u l=3.6u
.ends phases_shift

.subckt phases_nor rail avss in feedback feedback_late out
xp_in middle in rail rail sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_feedback out feedback middle rail sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_restore middle feedback_late rail rail sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ recharges the stack node while the feedback is high, so turning xp_feedback on cannot kick it below avss
xn_in out in avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_feedback out feedback avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends phases_nor

.subckt phases_inv rail avss in out
xn out in avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp out in rail rail sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos for even edges
.ends phases_inv

* drive of a pmos switch gate, low at floor
.subckt phases_drive rail floor avss in out
xn out in floor avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp out in rail rail sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends phases_drive

* edge softener before every hv gate that switches, about 1 ns
* a fast edge on an inverter's input drives its output past the rail through the gate-drain capacitance
.subckt phases_soft avss in out
xr in out avss rppd w=0.5u l=77u $ 40 kohm
xc out avss cap_cmim w=3.6u l=3.6u $ 20 fF
.ends phases_soft
