* kaoda_bias: beta-multiplier bias with start-up, vcmi and ready
.subckt kaoda_bias ib1 ib2 vcmi ready vdd vss

* pmos mirror, 1 uA a unit
* Multiples are fingers (ng), as they will be drawn.
xmpa vbn vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u  ; 2 uA core branch; long L for output resistance
xmpb vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u  ; matches xmpa
xmp1 ib1 vbp vdd vdd sg13_lv_pmos w=10u l=4u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u  ; 10 uA to OTA1
xmp2 ib2 vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u  ; 4 uA to OTA2
xmpd det vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u  ; copy of the core current for ready
xmpv vcmi vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u  ; 4 uA keeps the vcmi resistors short enough
xmpc vc vbp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA into the CTAT diode

* The gate follows vdd through this capacitor, so a fast supply ramp does not overdrive the mirrors.
xcp vdd vbp cap_cmim w=20u l=20u  ; about 0.6 pF

* nmos pair, K = 8
xmna vbn vbn vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  ; weak inversion at 1 uA a unit
xmnb nb vbn ns vss sg13_lv_nmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u  ; K = 8 against xmna
xr1 ns vss vss rsil w=0.5u l=172u b=12  ; about 31 kOhm sets 2 uA with xmnb cascoded
* The cascode holds the drain of xmnb near 0.15 V at every supply, because the
* kit's weak-inversion NMOS gains 10 to 30% of current per volt of drain and the
* ready replica can only copy a drain voltage that does not follow vdd.
xmnbc vbp vcg nb vss sg13_lv_nmos w=480u l=1u ng=48 as=163.2p ad=163.2p ps=992.6u pd=992.6u  ; three times xmnb, saturated down to about 4 kT/q

* cascode gate
xmpg vcg vbp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA
xmng vcg vcg vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 0.22 to 0.38 V, which leaves xmnbc 0.16 V or more at 1.08 V
* vcg is fed from vbp, so it needs its own kick while the core is off.
xmsg vcg sense vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmst

* start-up
* The sense node is pulled up by a strong-inversion PMOS copy of the core and
* held low by a weak NMOS while the core is off.
xmps sense vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u  ; 4 uA when running, well over xmns
xmns sense vdd vss vss sg13_lv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-down holds sense low while the core is off
* Long L limits the kick to about 1 uA into the diode, so the core does not overshoot.
xmst vbn sense vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmikn kick sense vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; kick is high while start-up is active
xmikp kick sense vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges

* vcmi generator
* The PTAT drop on xrp and the CTAT diode voltage through xrc roughly cancel over temperature.
xmnc vc vc vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; weak inversion CTAT diode
xrp vcmi vss vss rsil w=0.5u l=250u b=31  ; about 112 kOhm
xrc vcmi vc vss rsil w=0.5u l=250u b=19  ; about 70 kOhm
xcv1 vcmi vss cap_cmim w=58u l=58u  ; 5 pF each, 20 pF against the top-plate sampling kick
xcv2 vcmi vss cap_cmim w=58u l=58u
xcv3 vcmi vss cap_cmim w=58u l=58u
xcv4 vcmi vss cap_cmim w=58u l=58u

* ready detector
* The replica is a copy of the core's right branch, cascode and all, with its
* drain on det. On 1.12 of xr1 it sinks about 7% less than the 2-unit copy at
* the final current, and det rises. Below 87 to 89% of the final current the
* replica wins and det falls.
xmnd ndc vbn nd vss sg13_lv_nmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u  ; copy of xmnb
xmndc det vcg ndc vss sg13_lv_nmos w=480u l=1u ng=48 as=163.2p ad=163.2p ps=992.6u pd=992.6u  ; copy of xmnbc
xrd nd vss vss rsil w=0.5u l=192u b=12  ; 1.12 of xr1

* det inverter
* A Schmitt trigger here stalled the start-up transient (timestep too small)
* as it snapped, so det drives a plain inverter.
xmi1n detb det vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L = 0.5 um limits the crowbar current while det passes through
xmi1p detb det vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; threshold near 0.45 vdd, below det's crossing of vdd/2

* ready, NOR of kick and detb
xmo1n ready kick vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo2n ready detb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo1p stack kick vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-up
xmo2p ready detb stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_vcmi vcmi vss 20f
cw_ready ready vss 10f
cw_det det vss 5f
cw_vbp vbp vss 10f
cw_vbn vbn vss 10f
cw_vcg vcg vss 10f
.ends
