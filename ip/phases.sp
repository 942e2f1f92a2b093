.subckt phases avdd avss dvdd dvss pre dump rst trim4 trim3 trim2 trim1 trim0
+ pre_h pre_hb dump_h dump_hb rst_h rst_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0

* break-before-make pair
xshift_pre avdd avss dvdd dvss pre pre_high pre_low phases_shift
xnor_pre avdd avss pre_low dump_h pre_gate phases_nor
xinv_pre_b avdd avss pre_gate pre_hb phases_inv
xinv_pre avdd avss pre_hb pre_h phases_inv

xshift_dump avdd avss dvdd dvss dump dump_high dump_low phases_shift
xnor_dump avdd avss dump_low pre_h dump_gate phases_nor
xinv_dump_b avdd avss dump_gate dump_hb phases_inv
xinv_dump avdd avss dump_hb dump_h phases_inv

* integrator reset
xshift_rst avdd avss dvdd dvss rst rst_high rst_low phases_shift
xinv_rst_b avdd avss rst_high rst_hb phases_inv
xinv_rst avdd avss rst_hb rst_h phases_inv

* trim bits
xshift_trim4 avdd avss dvdd dvss trim4 trim_high4 trim_low4 phases_shift
xinv_trim_b4 avdd avss trim_high4 trim_hb4 phases_inv
xinv_trim4 avdd avss trim_hb4 trim_h4 phases_inv

xshift_trim3 avdd avss dvdd dvss trim3 trim_high3 trim_low3 phases_shift
xinv_trim_b3 avdd avss trim_high3 trim_hb3 phases_inv
xinv_trim3 avdd avss trim_hb3 trim_h3 phases_inv

xshift_trim2 avdd avss dvdd dvss trim2 trim_high2 trim_low2 phases_shift
xinv_trim_b2 avdd avss trim_high2 trim_hb2 phases_inv
xinv_trim2 avdd avss trim_hb2 trim_h2 phases_inv

xshift_trim1 avdd avss dvdd dvss trim1 trim_high1 trim_low1 phases_shift
xinv_trim_b1 avdd avss trim_high1 trim_hb1 phases_inv
xinv_trim1 avdd avss trim_hb1 trim_h1 phases_inv

xshift_trim0 avdd avss dvdd dvss trim0 trim_high0 trim_low0 phases_shift
xinv_trim_b0 avdd avss trim_high0 trim_hb0 phases_inv
xinv_trim0 avdd avss trim_hb0 trim_h0 phases_inv
.ends phases

.subckt phases_shift avdd avss dvdd dvss in high low

* input inverter on dvdd
xlv_n in_b in dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one pull-down gate only
xlv_p in_b in dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for even edges

* cross-coupled pair
xn_low low in avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide to beat the pmos on 1.08 V of gate drive
xn_high high in_b avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xn_low
xp_low low high avdd avdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and narrow so it loses at 3.6 V, ss, cold
xp_high high low avdd avdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xp_low
.ends phases_shift

.subckt phases_nor avdd avss in feedback out
xp_in middle in avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, each as wide as the inverter pmos
xp_feedback out feedback middle avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xp_in
xn_in out in avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load, as the inverter nmos
xn_feedback out feedback avss avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide to pull the threshold down, so the other phase must be nearly off
.ends phases_nor

.subckt phases_inv avdd avss in out
xn out in avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ under 0.5 ns into 40 fF at ss
xp out in avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos for even edges
.ends phases_inv
