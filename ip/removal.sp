.subckt removal avdd avss in vpre pre_h pre_hb dump_h dump_hb trim_h4 trim_h3 trim_h2 trim_h1 trim_h0

* main array
* four 44 fF units; with the drawn plate wiring and the trim at code 14 the array is about 275 fF,
* which removes 500 fC across a 1.82 V level shift
xcmain0 plate avss cap_cmim w=5.36u l=5.36u
xcmain1 plate avss cap_cmim w=5.36u l=5.36u
xcmain2 plate avss cap_cmim w=5.36u l=5.36u
xcmain3 plate avss cap_cmim w=5.36u l=5.36u

* trim units
* each 4.3 fF unit (1.5 % of the array) has its own bottom-plate switch, so the charge that an open
* unit still carries through its switch parasitics scales with the bit weight and the steps stay even
xctrim0_0 plate bottom0_0 cap_cmim w=1.64u l=1.64u
xmtrim0_0 bottom0_0 trim_h0 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim1_0 plate bottom1_0 cap_cmim w=1.64u l=1.64u
xmtrim1_0 bottom1_0 trim_h1 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim1_1 plate bottom1_1 cap_cmim w=1.64u l=1.64u
xmtrim1_1 bottom1_1 trim_h1 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim2_0 plate bottom2_0 cap_cmim w=1.64u l=1.64u
xmtrim2_0 bottom2_0 trim_h2 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim2_1 plate bottom2_1 cap_cmim w=1.64u l=1.64u
xmtrim2_1 bottom2_1 trim_h2 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim2_2 plate bottom2_2 cap_cmim w=1.64u l=1.64u
xmtrim2_2 bottom2_2 trim_h2 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim2_3 plate bottom2_3 cap_cmim w=1.64u l=1.64u
xmtrim2_3 bottom2_3 trim_h2 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim3_0 plate bottom3_0 cap_cmim w=1.64u l=1.64u
xmtrim3_0 bottom3_0 trim_h3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim3_1 plate bottom3_1 cap_cmim w=1.64u l=1.64u
xmtrim3_1 bottom3_1 trim_h3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim3_2 plate bottom3_2 cap_cmim w=1.64u l=1.64u
xmtrim3_2 bottom3_2 trim_h3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim3_3 plate bottom3_3 cap_cmim w=1.64u l=1.64u
xmtrim3_3 bottom3_3 trim_h3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim3_4 plate bottom3_4 cap_cmim w=1.64u l=1.64u
xmtrim3_4 bottom3_4 trim_h3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim3_5 plate bottom3_5 cap_cmim w=1.64u l=1.64u
xmtrim3_5 bottom3_5 trim_h3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim3_6 plate bottom3_6 cap_cmim w=1.64u l=1.64u
xmtrim3_6 bottom3_6 trim_h3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim3_7 plate bottom3_7 cap_cmim w=1.64u l=1.64u
xmtrim3_7 bottom3_7 trim_h3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_0 plate bottom4_0 cap_cmim w=1.64u l=1.64u
xmtrim4_0 bottom4_0 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_1 plate bottom4_1 cap_cmim w=1.64u l=1.64u
xmtrim4_1 bottom4_1 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_2 plate bottom4_2 cap_cmim w=1.64u l=1.64u
xmtrim4_2 bottom4_2 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_3 plate bottom4_3 cap_cmim w=1.64u l=1.64u
xmtrim4_3 bottom4_3 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_4 plate bottom4_4 cap_cmim w=1.64u l=1.64u
xmtrim4_4 bottom4_4 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_5 plate bottom4_5 cap_cmim w=1.64u l=1.64u
xmtrim4_5 bottom4_5 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_6 plate bottom4_6 cap_cmim w=1.64u l=1.64u
xmtrim4_6 bottom4_6 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_7 plate bottom4_7 cap_cmim w=1.64u l=1.64u
xmtrim4_7 bottom4_7 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_8 plate bottom4_8 cap_cmim w=1.64u l=1.64u
xmtrim4_8 bottom4_8 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_9 plate bottom4_9 cap_cmim w=1.64u l=1.64u
xmtrim4_9 bottom4_9 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_10 plate bottom4_10 cap_cmim w=1.64u l=1.64u
xmtrim4_10 bottom4_10 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_11 plate bottom4_11 cap_cmim w=1.64u l=1.64u
xmtrim4_11 bottom4_11 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_12 plate bottom4_12 cap_cmim w=1.64u l=1.64u
xmtrim4_12 bottom4_12 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_13 plate bottom4_13 cap_cmim w=1.64u l=1.64u
xmtrim4_13 bottom4_13 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_14 plate bottom4_14 cap_cmim w=1.64u l=1.64u
xmtrim4_14 bottom4_14 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctrim4_15 plate bottom4_15 cap_cmim w=1.64u l=1.64u
xmtrim4_15 bottom4_15 trim_h4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switches
xmpre plate pre_h vpre avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos, vpre sits near 0.2 V
xmdump plate dump_hb in avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pmos, in sits near 2.1 V

.ends removal
