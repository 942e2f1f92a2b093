.subckt replica avdd avss in vpre vth ib_gm ib_flat

* references
xreference ib_flat ib_flat avss avss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit of the upper sinks, 5 uA
xreference_gm ib_gm ib_gm avss avss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias_p_sink bias_p ib_flat avss avss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias_p bias_p bias_p avdd avdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input follower
xfollow_in avdd in shift_a avss sg13_hv_nmos w=16u l=4u ng=2 as=2.72p ad=3.2p ps=19.4u pd=17.4u $ near its zero-temperature point at 10 uA
xsink_in shift_a ib_flat avss avss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pmos follower
xsource_p shift_b bias_p avdd avdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 10 uA
xfollow_p avss shift_a shift_b shift_b sg13_hv_pmos w=16u l=2u ng=2 as=2.72p ad=3.2p ps=19.4u pd=17.4u $ own well, weak inversion

* level-shift drop
* the drop current is the gate-source voltage of a follower at its zero-temperature point over an
* rppd resistor, so the drop is a resistor ratio times that voltage and carries no bias current noise
xdrop shift_b held avss rppd w=0.5u l=405u
xmultiply held middle avss rppd w=0.5u l=442u $ 5 uA
xfollow_multiply avdd held middle avss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsink_multiply middle ib_flat avss avss sg13_hv_nmos w=12u l=2u ng=2 as=2.04p ad=2.45p ps=16.1u pd=14.1u $ 15 uA, 10 uA in the follower
xhold_drop held avss cap_cmim w=57u l=57u $ 5 pF

* output follower
xfollow_out avdd held vpre avss sg13_hv_nmos w=40u l=2u ng=4 as=6.8p ad=7.6p ps=47.4u pd=43.4u
xload_out vpre avss avss rppd w=1u l=48u $ 12.5 kohm, about 20 uA
xdecouple vpre avss cap_cmim w=57u l=57u $ 5 pF, the plate's 500 fC moves it by 0.1 V

* threshold follower
xfollow_th avdd in vth avss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink_th vth ib_gm avss avss sg13_hv_nmos w=6.4u l=2u as=2.18p ad=2.18p ps=13.48u pd=13.48u

.ends replica
