.subckt removal avdd avss in vpre pre_h pre_hb dump_h dump_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0

* main array, four 61 fF units, top plate on the switched plate node
* with the trim at code 16 the array is about 303 fF, which removes 500 fC across a 1.65 V shift
xcmain0 plate avss cap_cmim w=6.32u l=6.32u
xcmain1 plate avss cap_cmim w=6.32u l=6.32u
xcmain2 plate avss cap_cmim w=6.32u l=6.32u
xcmain3 plate avss cap_cmim w=6.32u l=6.32u

* trim units, 3 fF each (1 % of the array); bit k switches 2^k of them on their bottom plate
* a bottom-plate switch sits at avss when on, so it needs no boost and adds no signal-dependent charge
xctrim0_0 plate bottom0 cap_cmim w=1.4u l=1.4u
xmtrim0 bottom0 trim_h0 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim1_0 plate bottom1 cap_cmim w=1.4u l=1.4u
xctrim1_1 plate bottom1 cap_cmim w=1.4u l=1.4u
xmtrim1 bottom1 trim_h1 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim2_0 plate bottom2 cap_cmim w=1.4u l=1.4u
xctrim2_1 plate bottom2 cap_cmim w=1.4u l=1.4u
xctrim2_2 plate bottom2 cap_cmim w=1.4u l=1.4u
xctrim2_3 plate bottom2 cap_cmim w=1.4u l=1.4u
xmtrim2 bottom2 trim_h2 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim3_0 plate bottom3 cap_cmim w=1.4u l=1.4u
xctrim3_1 plate bottom3 cap_cmim w=1.4u l=1.4u
xctrim3_2 plate bottom3 cap_cmim w=1.4u l=1.4u
xctrim3_3 plate bottom3 cap_cmim w=1.4u l=1.4u
xctrim3_4 plate bottom3 cap_cmim w=1.4u l=1.4u
xctrim3_5 plate bottom3 cap_cmim w=1.4u l=1.4u
xctrim3_6 plate bottom3 cap_cmim w=1.4u l=1.4u
xctrim3_7 plate bottom3 cap_cmim w=1.4u l=1.4u
xmtrim3 bottom3 trim_h3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_0 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_1 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_2 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_3 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_4 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_5 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_6 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_7 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_8 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_9 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_10 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_11 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_12 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_13 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_14 plate bottom4 cap_cmim w=1.4u l=1.4u
xctrim4_15 plate bottom4 cap_cmim w=1.4u l=1.4u
xmtrim4 bottom4 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* precharge switch, nmos because vpre sits near 0.5 V
xmpre plate pre_h vpre avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dump switch, pmos because the input node sits near 2.1 V
xmdump plate dump_hb in avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cwplate plate avss 8f

.ends removal
