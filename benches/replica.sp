rotiq replica level shift at zero sensor current

.include ../ip/frontend.sp

.param vdd=3.3 dvdd=1.2
.param in_offset=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

isense 0 in 0
csense in 0 1p

* idle: precharge closed, dump open, reset released
vpre pre 0 {dvdd}
vdump dump 0 0
vrst rst_source 0 pwl(0 {dvdd} 200n {dvdd} 201n 0)
rrst rst_source rst 200
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xfrontend in out avdd 0 dvdd 0 trim4 trim3 trim2 trim1 trim0 pre dump rst trip frontend
xtripload tripload trip dvdd 0 sg13g2_buf_1
cout out 0 50f

* without a start near the reference the two tracking runs at ff_hot settled on input nodes 139 mv apart.
* at ss_hot and ff_hot the operating point still falls back to a transient
.nodeset v(xfrontend.vref)=2.2 v(in)=2.2 v(xfrontend.out_fast)=2.2

* tracking copy: a second replica with the removal array on vpre and the comparator on vth, its input
* node held 1 kohm behind the channel's input node plus in_offset. its bias currents are copies of
* the bias block's output branches, because a second bias block keeps the operating point from
* converging at ss_hot.
xflat_source flat_cascode xfrontend.xbias.vq avdd avdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xflat_cascode ib_flat_track xfrontend.xbias.vqc flat_cascode avdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xgm_source gm_cascode xfrontend.xbias.vp avdd avdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xgm_cascode ib_gm_track xfrontend.xbias.vpc gm_cascode avdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xcmp_source cmp_cascode xfrontend.xbias.vp avdd avdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xcmp_cascode ib_cmp_track xfrontend.xbias.vpc cmp_cascode avdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
ehold hold_level 0 in 0 1
voffset hold_source hold_level {in_offset}
rhold hold_source in_track 1k
csense_track in_track 0 1p
cinput_track in_track 0 0.8p
xreplica_track avdd 0 in_track vpre_track vth_track ib_gm_track ib_flat_track replica
xremoval_track avdd 0 in_track vpre_track pre_h pre_hb dump_h dump_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0
+ removal
vrst_track rst_track 0 0
xphases_track avdd 0 dvdd 0 pre dump rst_track trim4 trim3 trim2 trim1 trim0 pre_h pre_hb dump_h dump_hb
+ rst_h rst_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 phases
xcomparator_track avdd 0 dvdd 0 in_track vth_track ib_cmp_track trip_track comparator
xtripload_track tripload_track trip_track dvdd 0 sg13g2_buf_1

.tran 1n 1u
.meas tran v_in find v(in) at=1u
.meas tran v_ls find par('v(in)-v(xfrontend.vpre)') at=1u
.meas tran v_pre find v(xfrontend.vpre) at=1u
.meas tran vth_shift find par('v(in)-v(xfrontend.vth)') at=1u

.control
set num_threads=1

* tracking gain from two operating points 0.1 V apart on the input node; the loop inside the
* replica settles in microseconds, so a transient step would need a far longer run
op
let in_low = v(in_track)
let pre_low = v(vpre_track)
set in_low = "$&in_low"
set pre_low = "$&pre_low"
alterparam in_offset=0.1
reset
op
let in_step = v(in_track) - $in_low
let tracking_gain = (v(vpre_track) - $pre_low)/in_step
if in_step > 0.099 & in_step < 0.101 & $pre_low > 0.05 & $pre_low < 0.6
  print tracking_gain
else
  echo "error: the tracking runs moved the input node by $&in_step V from $in_low V with vpre at $pre_low V"
end

* batch mode runs the transient after this section, at the idle level again
alterparam in_offset=0
reset
.endc

.end
