integrator loop gain with its channel loads, idle, dump and reset

.param vdd=3.3 dvdd=1.2
.param dump_closed=0 reset_closed=0

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.sp
.include ../ip/integrator.sp
.include ../ip/replica.sp
.include ../ip/removal.sp
.include ../ip/comparator.sp

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

xbias avdd 0 vref_filtered ib_int ib_cmp ib_gm ib_flat bias

* injection at the non-inverting input, because the feedback capacitor and the inverting
* gate share in inside the block; the loop gain is v(in) / (v(vref) - v(in))
vinject vref vref_filtered dc 0 ac 1

xint avdd 0 in out_fast out vref rst_h rst_hb ib_int integrator

* loads: sensor, replica input follower, removal array at code 16, comparator, readout line
csensor in 0 1p
xrep avdd 0 in vpre vth ib_gm ib_flat replica
xrem avdd 0 in vpre pre_h pre_hb dump_h dump_hb t4 t3 t2 t1 t0 removal
vtrim4 t4 0 {vdd}
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
xcomparator avdd 0 dvdd 0 out_fast vth ib_cmp trip comparator
xtrip_load trip_buffered trip dvdd 0 sg13g2_buf_1
creadout out 0 50f

* switch drives through 1 kohm, precharge closed except in the dump state
vpre_h pre_h_source 0 {vdd*(1-dump_closed)}
vpre_hb pre_hb_source 0 {vdd*dump_closed}
vdump_h dump_h_source 0 {vdd*dump_closed}
vdump_hb dump_hb_source 0 {vdd*(1-dump_closed)}
vrst_h rst_h_source 0 {vdd*reset_closed}
vrst_hb rst_hb_source 0 {vdd*(1-reset_closed)}
rpre_h pre_h_source pre_h 1k
rpre_hb pre_hb_source pre_hb 1k
rdump_h dump_h_source dump_h 1k
rdump_hb dump_hb_source dump_hb 1k
rrst_h rst_h_source rst_h 1k
rrst_hb rst_hb_source rst_hb 1k

* dc path for in: a noiseless inductor from out_fast, open above a few hertz, with out_fast
* held 0.6 V below in (mid-range); the offset is zero with the reset closed, so that no
* current is driven through the reset switch
ldc out_fast dc_path 1e12
vdc_offset in dc_path {0.6*(1-reset_closed)}

* the operating point starts at the bias block's vref level
.nodeset v(vref_filtered)=2.1 v(in)=2.1 v(out_fast)=1.5

* a failed measure is used by the lines after it, so it voids the run
.control
set num_threads=1
save v(in) v(vref) v(out_fast) v(vref_filtered) v(xbias.raw)

op
let out_fast_op = v(out_fast)
let in_op = v(in)
let vref_drop_mv = (v(xbias.raw) - v(vref_filtered))*1000
let loop_error_mv = (v(in) - v(vref))*1000
print out_fast_op in_op vref_drop_mv loop_error_mv

* the vref filter is held by a few picoamperes, and a transient fallback can leave the loop
* unsettled, so an operating point of any state with vref off the bias level or in off vref
* is refused
if abs(vref_drop_mv) > 20 | abs(loop_error_mv) > 20
  echo "error: false operating point"
  let vref_drop_mv = false_operating_point
end

* idle
ac dec 40 100 2G
let loop = v(in)/(v(vref)-v(in))
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac crossing_idle when loop_db=0 fall=1
meas ac phase_idle find loop_phase at=crossing_idle
let pm_idle_deg = 180 + phase_idle
let ugf_idle_mhz = crossing_idle/1e6
print pm_idle_deg ugf_idle_mhz
set pm_idle = "$&pm_idle_deg"

* dump closed
alterparam dump_closed=1
reset
op
let vref_drop_dump_mv = (v(xbias.raw) - v(vref_filtered))*1000
let loop_error_dump_mv = (v(in) - v(vref))*1000
if abs(vref_drop_dump_mv) > 20 | abs(loop_error_dump_mv) > 20
  echo "error: false operating point in the dump state"
  let vref_drop_dump_mv = false_operating_point
end
ac dec 40 100 2G
let loop = v(in)/(v(vref)-v(in))
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac crossing_dump when loop_db=0 fall=1
meas ac phase_dump find loop_phase at=crossing_dump
let pm_dump_deg = 180 + phase_dump
let ugf_dump_mhz = crossing_dump/1e6
print pm_dump_deg ugf_dump_mhz
set pm_dump = "$&pm_dump_deg"

* reset closed
alterparam dump_closed=0
alterparam reset_closed=1
reset
op
let vref_drop_reset_mv = (v(xbias.raw) - v(vref_filtered))*1000
let loop_error_reset_mv = (v(in) - v(vref))*1000
if abs(vref_drop_reset_mv) > 20 | abs(loop_error_reset_mv) > 20
  echo "error: false operating point in the reset state"
  let vref_drop_reset_mv = false_operating_point
end
ac dec 40 100 2G
let loop = v(in)/(v(vref)-v(in))
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac crossing_reset when loop_db=0 fall=1
meas ac phase_reset find loop_phase at=crossing_reset
let pm_reset_deg = 180 + phase_reset
let ugf_reset_mhz = crossing_reset/1e6
print pm_reset_deg ugf_reset_mhz

* lowest of the three; the first two are carried over as variables, because every
* ac run opens a plot of its own
let phase_margin_deg = pm_reset_deg
if $pm_idle < phase_margin_deg
  let phase_margin_deg = $pm_idle
end
if $pm_dump < phase_margin_deg
  let phase_margin_deg = $pm_dump
end

print phase_margin_deg
.endc

.end
