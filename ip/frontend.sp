.subckt frontend in out avdd avss dvdd dvss trim4 trim3 trim2 trim1 trim0 pre dump rst trip

xbias avdd avss vref ib_int ib_cmp ib_gm ib_flat bias
xintegrator avdd avss in out_fast out vref rst_h rst_hb ib_int integrator
xreplica avdd avss in vpre vth ib_gm ib_flat replica
xremoval avdd avss in vpre pre_h pre_hb dump_h dump_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 removal
xcomparator avdd avss dvdd dvss out_fast vth ib_cmp trip comparator
xphases avdd avss dvdd dvss pre dump rst trim4 trim3 trim2 trim1 trim0 pre_h pre_hb dump_h dump_hb rst_h rst_hb
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 phases

.ends frontend
