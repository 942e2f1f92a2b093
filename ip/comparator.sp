.subckt comparator avdd avss dvdd dvss inp inn ib trip

* bias
xbd ib ib avss avss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u $ takes the 5 uA reference
xbn bp ib avss avss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u $ half of it into the pmos diode
xbp bp bp avdd avdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xta ta bp avdd avdd sg13_hv_pmos w=24u l=2u as=8.2p ad=8.2p ps=48.7u pd=48.7u $ 6 uA preamp tail
xtb tb bp avdd avdd sg13_hv_pmos w=28u l=2u as=9.5p ad=9.5p ps=56.7u pd=56.7u $ 7 uA gain stage tail

* preamp
* the pair wells sit on the tail so that a 1.8 V common mode still leaves the tail in saturation at avdd 3.0 V.
xpa pa inp ta ta sg13_hv_pmos w=8u l=0.5u as=2.7p ad=2.7p ps=16.7u pd=16.7u $ wide for gm at 3 uA
xpb pb inn ta ta sg13_hv_pmos w=8u l=0.5u as=2.7p ad=2.7p ps=16.7u pd=16.7u
xla pa pa avss avss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ strong inversion load, gain near 3
xlb pb pb avss avss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* gain stage
xga ga pa tb tb sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.7u pd=8.7u $ small gates on the preamp nodes
xgb gb pb tb tb sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xda ga ga avss avss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xdb gb gb avss avss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xca ga gb avss avss sg13_hv_nmos w=0.7u l=0.5u as=0.24p ad=0.24p ps=2.1u pd=2.1u $ cross pair at 0.7 of the diode
xcb gb ga avss avss sg13_hv_nmos w=0.7u l=0.5u as=0.24p ad=0.24p ps=2.1u pd=2.1u $ boosts gain about three times

* down shift
* both branch currents are copies of the gain stage diodes, so fold balances where the gain stage
* does, whatever the lv devices do.
xsa mirror ga dvss avss sg13_hv_nmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ 0.6 copies keep dvdd near 3 uA
xsb fold gb dvss avss sg13_hv_nmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmd mirror mirror dvdd dvdd sg13_lv_pmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmo fold mirror dvdd dvdd sg13_lv_pmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* sense
* xrp is four times xmd, so sense switches as soon as fold leaves the rail. waiting for fold to slew
* down to the mirror level cost about 10 ns on the slowest ramp.
xrp sense fold dvdd dvdd sg13_lv_pmos w=1.2u l=0.2u as=0.41p ad=0.41p ps=3.1u pd=3.1u
xrn sense ga dvss avss sg13_hv_nmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u

* output
xon senseb sense dvss dvss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xop senseb sense dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xtn trip senseb dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xtp trip senseb dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* hysteresis
* while trip is high the pull-down on fold grows by half, so the release needs an opposite
* imbalance of a few millivolts.
xhn hyst gb dvss avss sg13_hv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ sets the hysteresis
xhs fold trip hyst dvss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* wire load estimate
cwpa pa avss 3f
cwpb pb avss 3f
cwga ga avss 3f
cwgb gb avss 3f
cwmirror mirror dvss 3f
cwfold fold dvss 3f
cwsense sense dvss 3f
cwsenseb senseb dvss 3f
cwtrip trip dvss 5f
.ends comparator
