rotiq removal sequence: sequencer in d_cosim driving the phases up-shifters

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../ip/sequencer_cosim.sp
.include ../ip/phases.sp

.param vdd=3.3 dvdd=1.2

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clock, reset and enable
vclk clk_source 0 pulse(0 {dvdd} 1n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 50
cclk clk 0 10f
vrst_n rst_n_source 0 pwl(0 0 100n 0 101n {dvdd})
rrst_n rst_n_source rst_n 1k
ven en_source 0 pwl(0 {dvdd} 1200n {dvdd} 1201n 0 1500n 0 1501n {dvdd})
ren en_source en 1k

* five trips, of which the second comes inside an event and the fourth while en is low, so three events are expected
vtrip trip_source 0 pwl(0 0
+ 305n 0 306n {dvdd} 385n {dvdd} 386n 0
+ 455n 0 456n {dvdd} 535n {dvdd} 536n 0
+ 807n 0 808n {dvdd} 887n {dvdd} 888n 0
+ 1303n 0 1304n {dvdd} 1383n {dvdd} 1384n 0
+ 1709n 0 1710n {dvdd} 1789n {dvdd} 1790n 0)
rtrip trip_source trip 1k

* trim code 16
vtrim4 trim4_source 0 {dvdd}
rtrim4 trim4_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xsequencer dvdd 0 clk rst_n en trip pre dump rst
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ovf sequencer_cosim

xphases avdd 0 dvdd 0 pre dump rst trim4 trim3 trim2 trim1 trim0
+ pre_h pre_hb dump_h dump_hb rst_h rst_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 phases

* switch gates in the removal array and the integrator reset
cpre_h pre_h 0 40f
cpre_hb pre_hb 0 40f
cdump_h dump_h 0 40f
cdump_hb dump_hb 0 40f
crst_h rst_h 0 20f
crst_hb rst_hb 0 20f
ctrim_h4 trim_h4 0 30f
ctrim_h3 trim_h3 0 30f
ctrim_h2 trim_h2 0 30f
ctrim_h1 trim_h1 0 30f
ctrim_h0 trim_h0 0 30f

* readout inputs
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

.control
save avdd dvdd pre_h dump_h count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ovf
tran 0.5n 2100n

* first event after reset
let level = v(avdd)[0] / 2
meas tran dump_width trig v(dump_h) val=$&level td=150n rise=1 targ v(dump_h) val=$&level td=150n fall=1
meas tran gap_open trig v(pre_h) val=$&level td=150n fall=1 targ v(dump_h) val=$&level td=150n rise=1
meas tran gap_close trig v(dump_h) val=$&level td=150n fall=1 targ v(pre_h) val=$&level td=150n rise=1
let dump_ns = dump_width * 1e9
let gap_ns = gap_open * 1e9
let gap2_ns = gap_close * 1e9

* count pins read as a number at the end of the run
let last = length(time) - 1
let half = v(dvdd)[last] / 2
let events = 0
let weight = 1
foreach bit count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
  let events = events + weight * (v($bit)[last] gt half)
  let weight = 2 * weight
end
let overflow = v(ovf)[last] gt half

echo "dump_ns = $&dump_ns"
echo "gap_ns = $&gap_ns"
echo "gap2_ns = $&gap2_ns"
echo "events = $&events"
echo "overflow = $&overflow"
.endc

.end
