.subckt integrator avdd avss in out_fast out vref rst_h rst_hb ib

* bias from ib
xbias_diode ib ib avss avss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA near 0.9 V, unit of every nmos mirror
xtail tail ib avss avss sg13_hv_nmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ ten units, 100 uA
xbias_p_sink bias_p ib avss avss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, 10 uA into the pmos diode
xbias_p_diode bias_p bias_p avdd avdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of every pmos mirror
xcascode_p_sink cascode_p ib avss avss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half unit, 5 uA
xcascode_p_top cascode_p_mid cascode_p avdd avdd sg13_hv_pmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ triode, leaves about 0.5 V on xtop, just above its vdsat
xcascode_p_bottom cascode_p cascode_p cascode_p_mid avdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ current density of xfold_cascode
xcascode_n_source cascode_n bias_p avdd avdd sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit, 5 uA
xcascode_n_top cascode_n cascode_n cascode_n_mid avss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tracks xmirror_cascode with its body effect
xcascode_n_bottom cascode_n_mid cascode_n avss avss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ triode, sets the mirror drain near 0.4 V

* input pair
xinput fold_b in tail avss sg13_hv_nmos w=120u l=1.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ gm above 0.6 mS at 50 uA, area for 1/f noise
xreference fold_a vref tail avss sg13_hv_nmos w=120u l=1.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ matched to xinput

* folded cascode
xtop_a fold_a bias_p avdd avdd sg13_hv_pmos w=39u l=2u ng=6 as=9.36p ad=7.41p ps=54.88u pd=41.28u $ 6.5 units, 65 uA, long for 1/f noise
xtop_b fold_b bias_p avdd avdd sg13_hv_pmos w=39u l=2u ng=6 as=9.36p ad=7.41p ps=54.88u pd=41.28u $ matched to xtop_a
xfold_cascode_a mirror cascode_p fold_a avdd sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ short for the fold pole, low vdsat for swing
xfold_cascode_b out_fast cascode_p fold_b avdd sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matched to xfold_cascode_a
xmirror_cascode_a mirror cascode_n sink_a avss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ low vdsat, out_fast reaches 0.7 V
xmirror_cascode_b out_fast cascode_n sink_b avss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matched to xmirror_cascode_a
xmirror_a sink_a mirror degeneration_a avss sg13_hv_nmos w=6u l=1.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ small gate for the mirror pole
xmirror_b sink_b mirror degeneration_b avss sg13_hv_nmos w=6u l=1.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matched to xmirror_a

* 0.1 V of degeneration halves the mirror noise
xdegeneration_a degeneration_a avss avss rppd w=1u l=26u $ 6.8 kohm at 15 uA
xdegeneration_b degeneration_b avss avss rppd w=1u l=26u $ matched to xdegeneration_a

* feedback and compensation
xfeedback in out_fast cap_cmim w=18.2u l=18.2u $ 500 fF, bottom plate on out_fast
xcompensation out_fast avss cap_cmim w=10u l=10u $ 150 fF, trades unused settling speed for phase margin

* reset switch
* pmos only, so rst_h is not connected. the switch is kept weak (about 100 kohm), because
* one of a few kohm would put its pole with the input node near the loop crossover.
xreset out_fast rst_hb in avdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, long for the 3.6 V gate stress

* readout buffer, nmos half
xbuffer_n_tail buffer_n_tail ib avss avss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two units, 20 uA
xbuffer_n_plus buffer_n_mirror out_fast buffer_n_tail avss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion for gm, long for 1/f noise
xbuffer_n_minus drive drive buffer_n_tail avss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matched to xbuffer_n_plus
xbuffer_n_load_diode buffer_n_mirror buffer_n_mirror avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ vdsat low enough for drive at 2.2 V from 3.0 V
xbuffer_n_load drive buffer_n_mirror avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xbuffer_n_load_diode

* readout buffer, pmos half
xbuffer_p_tail buffer_p_tail bias_p avdd avdd sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ two units, 20 uA
xbuffer_p_plus buffer_p_mirror out_fast buffer_p_tail buffer_p_tail sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ own well at the source for input range
xbuffer_p_minus drive drive buffer_p_tail buffer_p_tail sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matched to xbuffer_p_plus
xbuffer_p_load_diode buffer_p_mirror buffer_p_mirror avss avss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low gm for low noise
xbuffer_p_load drive buffer_p_mirror avss avss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xbuffer_p_load_diode

* readout filter
xreadout_r drive out avss rppd w=0.5u l=192u $ 100 kohm, 800 ns with the capacitor
xreadout_c out avss cap_cmim w=72.8u l=72.8u $ 8 pF, sets kT/C of the residual

.ends integrator
