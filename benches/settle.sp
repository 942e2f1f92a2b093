rotiq removal settling at zero sensor current

.include ../ip/frontend.sp

.param vdd=3.0 dvdd=1.08
.param t_open=600n t_close=620n t_hold=1u
.param q_xray=500f sizing=1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sensor at zero current, with the test current of the capacitance run. the x-ray
* brings out_fast from the reset level down to the threshold, where a removal starts
* in operation, so that the step stays inside the output swing.
isense 0 in dc 0 ac 1
ixray 0 in pulse(0 {q_xray/60n} 400n 1n 1n 59n 1)
csense in 0 1p

* removal phases from logic-level sources with real edges
vpre pre_source 0 pwl(0 {dvdd} {t_open} {dvdd} {t_open+0.5n} 0)
rpre pre_source pre 200
vdump dump_source 0 pwl(0 0 {t_close} 0 {t_close+0.5n} {dvdd} {t_close+t_hold} {dvdd} {t_close+t_hold+0.5n} 0)
rdump dump_source dump 200
vrst rst_source 0 pwl(0 {dvdd*(1-sizing)} 300n {dvdd*(1-sizing)} 300.5n 0)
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

* dc path for the sizing runs, with the reset open. through the buffer at out, the
* source sets out_fast 0.5 V below in, about halfway down to the threshold, and the
* inductor is open at the test frequency. in the transient the 1e15 ohm resistor
* takes the path out.
rdc in dc_middle {1 + (1-sizing)*1e15}
vdc_offset dc_middle dc_path {0.5*sizing}
ldc dc_path out {1n + sizing*1e12}

* at ff, 85 C and AVDD 3.0 V the sizing operating point fails without a start near the reference, and the
* transient that replaces it cannot stand for dc through the 1e12 H path
.nodeset v(xfrontend.vref)=2.05

.save v(xfrontend.xremoval.plate) v(dump) v(in) v(xfrontend.out_fast) v(xfrontend.vth) v(xfrontend.vref)
.tran 0.1n {t_close+t_hold+20n}
.meas tran plate_final find v(xfrontend.xremoval.plate) at={t_close+t_hold}
.meas tran plate_start find v(xfrontend.xremoval.plate) at={t_close}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* x-ray charge from the reset level to the threshold
op
let threshold_distance_v = v(xfrontend.vref) - v(xfrontend.vth)
print threshold_distance_v
set distance = "$&threshold_distance_v"
ac lin 1 10k 10k
let cf_eff_ff = 1e15/(2*pi*10e3*vm(xfrontend.out_fast))
print cf_eff_ff
let q_xray_fc = cf_eff_ff*$distance
print q_xray_fc
let q_xray_c = q_xray_fc*1e-15
set charge = "$&q_xray_c"

alterparam sizing=0
alterparam q_xray=$charge
reset

* with the reset closed, Newton alone misses the operating point at some corners, and the fallback then holds
* the supplies for only 10 us, which leaves the gigaohm vref filter moving. the fallback now ramps the supplies
* from zero over 10 us and holds them to 60 us, as the chip starts
optran 1 1 1 100n 60u 10u
run
wrdata settle.txt v(xfrontend.xremoval.plate) v(dump) v(xfrontend.out_fast) v(xfrontend.vth)

* batch mode would run the transient once more after this section
quit
.endc

.end
