.subckt bias avdd avss vref ib_int ib_cmp ib_gm ib_flat

* beta multiplier
xpa pa vp avdd avdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ vsg near 0.8 V at 2.5 uA
xpac vn vpc pa avdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ low vdsat cascode
xm1 vn vn avss avss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ moderate inversion at 2.5 uA
xpb pb vp avdd avdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matches xpa
xpbc vp vpc pb avdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ matches xpac
xm2 vpc vn ns avss sg13_hv_nmos w=32u l=4u as=10.9p ad=10.9p ps=64.68u pd=64.68u $ four times xm1
xrs ns avss avss rppd w=1u l=133u $ sets 2.5 uA per branch
xrc vp vpc avss rppd w=0.5u l=190u $ 0.25 V of cascode headroom

* start-up
* the pull-up gate sits on the vref branch, so the leg is strong only while the bias is off.
xsu1 sx raw avdd avdd sg13_hv_pmos w=0.4u l=50u as=0.14p ad=0.14p ps=1.5u pd=1.5u $ weak, under 0.1 uA when running
xsu2 sx vn avss avss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ outruns xsu1 by two decades
xsu3 vp sx avss avss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ pulls the mirror gates low

* constant-gm outputs
xoi oi vp avdd avdd sg13_hv_pmos w=80u l=4u as=27.2p ad=27.2p ps=160.7u pd=160.7u $ four units, 10 uA
xoic ib_int vpc oi avdd sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xoc oc vp avdd avdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ two units, 5 uA
xocc ib_cmp vpc oc avdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xog og vp avdd avdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ two units, 5 uA
xogc ib_gm vpc og avdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u

* vgs over r
xpf pf vp avdd avdd sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ half unit feeds xmf1
xpfc fb vpc pf avdd sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmf1 fb fa avss avss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ its vgs sits across xrf
xmf2 vqc fb fa avss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xrf fa avss avss rppd w=0.5u l=845u $ 1.5 uA, weight of the falling part
xcf fb avss cap_cmim w=8u l=8u $ about 100 fF, dominant pole of the loop through xmf1 and xmf2, which rings at 40 MHz without it

* flat sum
xmg vqc vn avss avss sg13_hv_nmos w=2.66u l=4u as=0.904p ad=0.904p ps=6u pd=6u $ 0.8 uA, weight of the rising part
xpq pq vq avdd avdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xpqc vq vqc pq avdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xrq vq vqc avss rppd w=0.5u l=190u $ cascode headroom as xrc
xof of vq avdd avdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ twice the sum, 5 uA
xofc ib_flat vqc of avdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u

* reference
xpv pv vq avdd avdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xpvc raw vqc pv avdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xrv raw avss avss rppd w=0.5u l=1725u $ 2.1 V from the flat current

* filter
* the filter device takes the gate voltage of a replica 1000 times stronger, so it sits in deep
* subthreshold triode at gigaohms. its gate area is kept small because gr couples into vref through it.
xrr gr gr raw raw sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xrb gr vn avss avss sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ 10 to 20 nA into the replica
xrx vref gr raw raw sg13_hv_pmos w=0.4u l=20u as=0.14p ad=0.14p ps=1.5u pd=1.5u $ 1/1000 of the replica
xcv vref avss cap_cmim w=45u l=45u $ 3 pF

* power-up bypass
* the bypass shorts the filter until hold has charged to within a threshold of raw, about a
* millisecond after start-up, because the filter alone would take far longer to charge xcv.
xph hold gr raw raw sg13_hv_pmos w=0.4u l=1.5u as=0.14p ad=0.14p ps=1.5u pd=1.5u $ under 1 nA, so raw droops by well under 1 mV
xch hold avss cap_cmim w=11.5u l=11.5u $ 0.2 pF
xby vref hold raw raw sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ kept small, it leaks across the filter at zero vgs

* wire load estimate
cwvp vp avss 10f
cwvpc vpc avss 10f
cwvn vn avss 5f
cwvq vq avss 5f
cwvqc vqc avss 5f
cwraw raw avss 5f
.ends bias
