rotiq drawn core: removal events with the input node held at the reference

.include ../ip/bias.sp
.include ../ip/phases.sp

.param vdd=3.3 dvdd=1.2
.param code=14 spacing=500n in_offset=0 t_first=1u
.param trim4={floor(code/16)} trim3={floor(code/8)-2*floor(code/16)} trim2={floor(code/4)-2*floor(code/8)}
.param trim1={floor(code/2)-2*floor(code/4)} trim0={code-2*floor(code/2)}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

xbias avdd 0 vref ib_int ib_cmp ib_gm ib_flat bias
xintegrator_bias ib_int ib_int 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input node
* the integrator holds in at vref plus its offset at the current in question; here a source with
* 1 kohm does, and the charge it delivers during an event is the packet
ehold hold_level 0 vref 0 1
voffset hold_source hold_level {in_offset}
vmeasure hold_source hold_sense 0
rhold hold_sense in 1k
csense in 0 1p
cinput in 0 0.8p

* core under test
xreplica avdd 0 in vpre vth ib_gm ib_flat replica
xremoval avdd 0 in vpre pre_h pre_hb dump_h dump_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 removal
xphases avdd 0 dvdd 0 pre dump rst trim4 trim3 trim2 trim1 trim0 pre_h pre_hb dump_h dump_hb rst_h rst_hb
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 phases
cthreshold vth 0 30f

* sequencer timing at 50 MHz: precharge opens, dump closes a clock later for eight clocks, and
* precharge closes a clock after dump opens
vpre pre_source 0 pulse({dvdd} 0 {t_first} 0.5n 0.5n 199.5n {spacing})
rpre pre_source pre 200
vdump dump_source 0 pulse(0 {dvdd} {t_first+20n} 0.5n 0.5n 159.5n {spacing})
rdump dump_source dump 200
vrst rst 0 0
vtrim4 trim4 0 {trim4*dvdd}
vtrim3 trim3 0 {trim3*dvdd}
vtrim2 trim2 0 {trim2*dvdd}
vtrim1 trim1 0 {trim1*dvdd}
vtrim0 trim0 0 {trim0*dvdd}

.control
set num_threads=1
option numdgt=9

* an event after a long idle, as at 10 nA: the first one after the operating point
alterparam spacing=50u
alterparam in_offset=0
reset
tran 0.5n 1.35u
meas tran q_slow integ i(vmeasure) from=1.0u to=1.3u
let shift = v(in)-v(vpre)
meas tran v_ls_slow find shift at=0.99u
let q_slow_fc = q_slow*1e15
print q_slow_fc v_ls_slow

* leakage into the core from the input node before the first event; about 2 pA of it is the
* simulator's 1 tohm shunts on the nodes that the source feeds
meas tran leak avg i(vmeasure) from=0.5u to=0.95u
let leak_pa = leak*1e12
print leak_pa
set slow = "$&q_slow_fc"

* events every 500 ns, as at 1 uA, with the input node 2.3 mV higher
alterparam spacing=500n
alterparam in_offset=2.3m
reset
tran 0.5n 3.5u
meas tran q_fast integ i(vmeasure) from=3.0u to=3.3u
let q_fast_fc = q_fast*1e15
print q_fast_fc
set fast = "$&q_fast_fc"

* the sequencer's shortest spacing, 17 clocks, beside the row
alterparam spacing=340n
reset
tran 0.5n 3.1u
meas tran q_shortest integ i(vmeasure) from=2.7u to=3.0u
let q_shortest_fc = q_shortest*1e15
print q_shortest_fc
set shortest = "$&q_shortest_fc"

* each run has a plot of its own, so the three packets come back from variables
let flatness_pct = 200*abs($fast - $slow)/($fast + $slow)
let shortest_change_pct = 100*($shortest - $slow)/$slow
print flatness_pct shortest_change_pct
.endc

.end
