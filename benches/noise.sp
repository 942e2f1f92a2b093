integrator output noise at zero sensor current, idle

.param vdd=3.3 dvdd=1.2
.param dump_closed=0 sense_ac=1 inject_ac=0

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

* injection for the node capacitance runs
vinject vref vref_filtered dc 0 ac {inject_ac}

xint avdd 0 in out_fast out vref rst_h rst_hb ib_int integrator
xrep avdd 0 in vpre vth ib_gm ib_flat replica
xrem avdd 0 in vpre pre_h pre_hb dump_h dump_hb t4 t3 t2 t1 t0 removal

* switch drives, with precharge closed and dump open except in the dump-closed gain run
vpre_h pre_h_source 0 {vdd*(1-dump_closed)}
vpre_hb pre_hb_source 0 {vdd*dump_closed}
vdump_h dump_h_source 0 {vdd*dump_closed}
vdump_hb dump_hb_source 0 {vdd*(1-dump_closed)}
vrst_h rst_h_source 0 0
vrst_hb rst_hb_source 0 {vdd}
rpre_h pre_h_source pre_h 1k
rpre_hb pre_hb_source pre_hb 1k
rdump_h dump_h_source dump_h 1k
rdump_hb dump_hb_source dump_hb 1k
rrst_h rst_h_source rst_h 1k
rrst_hb rst_hb_source rst_hb 1k

* trim code 16
vtrim4 t4 0 {vdd}
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0

* sensor at zero current, with the test current for the gain run
csensor in 0 1p
isensor 0 in dc 0 ac {sense_ac}

* next stages: comparator with its output buffer, and the readout line
xcomparator avdd 0 dvdd 0 out_fast vth ib_cmp trip comparator
xtrip_load trip_buffered trip dvdd 0 sg13g2_buf_1
creadout out 0 50f

* the dc path for in is a noiseless inductor from out_fast, with a source that puts
* out_fast 0.6 V below in (mid-range). it is open above a few hertz.
ldc out_fast dc_path 1e12
vdc_offset in dc_path 0.6

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
let out_fast_op = v(out_fast)
print out_fast_op
let v_ls_op = v(in)-v(vpre)
print v_ls_op

* effective feedback capacitance from the flat part of the gain
ac lin 1 10k 10k
let cf_eff_ff = 1e15/(2*pi*10e3*vm(out))
print cf_eff_ff
set feedback = "$&cf_eff_ff"

* input node capacitance, from the charge that out_fast pushes through c_f
* while in follows vref. the difference with dump closed is the removal capacitance.
alterparam sense_ac=0
alterparam inject_ac=1
reset
ac lin 1 10k 10k
let cnode_ff = $feedback*real(v(out_fast)/v(in))
print cnode_ff
set node = "$&cnode_ff"
alterparam dump_closed=1
reset
ac lin 1 10k 10k
let csw_ff = $feedback*real(v(out_fast)/v(in)) - $node
print csw_ff

* idle again for the noise runs. the default solver is kept, because klu
* gives wrong .noise results.
alterparam dump_closed=0
alterparam inject_ac=0
alterparam sense_ac=1
reset
noise v(out) isensor dec 20 10 1G
setplot previous
wrdata noise_out.txt onoise_spectrum
setplot next
let out_noise_uv = onoise_total*1e6
if out_noise_uv > 0
  print out_noise_uv
else
  echo "error: output noise is not a positive number"
end

* plate noise against the input node with precharge closed, for the sampled
* replica term. slow motion of in reaches the plate through the replica and
* cancels in the packet, so it is taken out here.
noise v(xrem.plate,in) isensor dec 20 10 1G
setplot previous
wrdata noise_plate.txt onoise_spectrum
setplot next
let plate_noise_uv = onoise_total*1e6
print plate_noise_uv
.endc

.end
