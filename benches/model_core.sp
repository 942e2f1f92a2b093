rotiq model block run: the drawn core with the bias, removal events at single trim bits, bit 4 with each lower bit, and three input levels

.include ../ip/bias.sp
.include ../ip/phases.sp
.param vdd=3.3 dvdd=1.2

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

xbias avdd 0 vref ib_int ib_cmp ib_gm ib_flat bias
xintegrator_bias ib_int ib_int 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input node held at vref plus a step through 1 kohm; the charge the source delivers in an event is the packet
ehold hold_level 0 vref 0 1
voffset hold_source hold_level pwl(0n 0 12500n 0 12510n 0.2 17500n 0.2 17510n -0.2)
vmeasure hold_source hold_sense 0
rhold hold_sense in 1k
csense in 0 1p
cinput in 0 0.8p

xreplica avdd 0 in vpre vth ib_gm ib_flat replica
xremoval avdd 0 in vpre pre_h pre_hb dump_h dump_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 removal
xphases avdd 0 dvdd 0 pre dump rst trim4 trim3 trim2 trim1 trim0 pre_h pre_hb dump_h dump_hb rst_h rst_hb
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 phases
cthreshold vth 0 30f
vrst rst 0 0

* events at 1 to 12 us with codes 0, 1, 2, 4, 8, 16, 17, 18, 20, 24, 31 and 14, then code 14 at 17 and 22 us
* after the input steps of +0.2 V at 12.5 us and -0.2 V at 17.5 us; each code is set 500 ns before its event
vpre_source pre_source 0 pwl(0n {dvdd} 1000n {dvdd} 1000.5n 0 1200n 0 1200.5n {dvdd} 2000n {dvdd} 2000.5n 0 2200n 0
+ 2200.5n {dvdd} 3000n {dvdd} 3000.5n 0 3200n 0 3200.5n {dvdd} 4000n {dvdd} 4000.5n 0 4200n 0
+ 4200.5n {dvdd} 5000n {dvdd} 5000.5n 0 5200n 0 5200.5n {dvdd} 6000n {dvdd} 6000.5n 0 6200n 0
+ 6200.5n {dvdd} 7000n {dvdd} 7000.5n 0 7200n 0 7200.5n {dvdd} 8000n {dvdd} 8000.5n 0 8200n 0
+ 8200.5n {dvdd} 9000n {dvdd} 9000.5n 0 9200n 0 9200.5n {dvdd} 10000n {dvdd} 10000.5n 0 10200n 0
+ 10200.5n {dvdd} 11000n {dvdd} 11000.5n 0 11200n 0 11200.5n {dvdd} 12000n {dvdd} 12000.5n 0
+ 12200n 0 12200.5n {dvdd} 17000n {dvdd} 17000.5n 0 17200n 0 17200.5n {dvdd} 22000n {dvdd}
+ 22000.5n 0 22200n 0 22200.5n {dvdd})
rpre pre_source pre 200
vdump_source dump_source 0 pwl(0n 0 1020n 0 1020.5n {dvdd} 1180n {dvdd} 1180.5n 0 2020n 0 2020.5n {dvdd} 2180n {dvdd} 2180.5n 0
+ 3020n 0 3020.5n {dvdd} 3180n {dvdd} 3180.5n 0 4020n 0 4020.5n {dvdd} 4180n {dvdd} 4180.5n 0
+ 5020n 0 5020.5n {dvdd} 5180n {dvdd} 5180.5n 0 6020n 0 6020.5n {dvdd} 6180n {dvdd} 6180.5n 0
+ 7020n 0 7020.5n {dvdd} 7180n {dvdd} 7180.5n 0 8020n 0 8020.5n {dvdd} 8180n {dvdd} 8180.5n 0
+ 9020n 0 9020.5n {dvdd} 9180n {dvdd} 9180.5n 0 10020n 0 10020.5n {dvdd} 10180n {dvdd} 10180.5n 0
+ 11020n 0 11020.5n {dvdd} 11180n {dvdd} 11180.5n 0 12020n 0 12020.5n {dvdd} 12180n {dvdd}
+ 12180.5n 0 17020n 0 17020.5n {dvdd} 17180n {dvdd} 17180.5n 0 22020n 0 22020.5n {dvdd}
+ 22180n {dvdd} 22180.5n 0)
rdump dump_source dump 200
vtrim4 trim4_source 0 pwl(0n 0 5500n 0 5501n {dvdd} 11500n {dvdd} 11501n 0)
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 pwl(0n 0 4500n 0 4501n {dvdd} 5500n {dvdd} 5501n 0 9500n 0 9501n {dvdd})
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 pwl(0n 0 3500n 0 3501n {dvdd} 4500n {dvdd} 4501n 0 8500n 0 8501n {dvdd} 9500n {dvdd} 9501n 0
+ 10500n 0 10501n {dvdd})
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 pwl(0n 0 2500n 0 2501n {dvdd} 3500n {dvdd} 3501n 0 7500n 0 7501n {dvdd} 8500n {dvdd} 8501n 0
+ 10500n 0 10501n {dvdd})
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 pwl(0n 0 1500n 0 1501n {dvdd} 2500n {dvdd} 2501n 0 6500n 0 6501n {dvdd} 7500n {dvdd} 7501n 0
+ 10500n 0 10501n {dvdd} 11500n {dvdd} 11501n 0)
rtrim0 trim0_source trim0 1k

.save v(in) v(vpre) v(vth) i(vmeasure)
.tran 0.5n 22.5u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata core.txt v(in) v(vpre) v(vth) i(vmeasure)
.endc
.end
