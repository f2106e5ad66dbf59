* kaoda_ota folded-cascode OTA, PMOS input, SC CMFB on the sinks
.subckt kaoda_ota inp inn otap otan cmc vbn ibias vdd vss

* The kit's lv models lose current on fingers much wider than 10 um, so every
* wide device is split into fingers of 5 um.

* input pair
* 80 um2 each, weak inversion for gm/Id near 23 at 33 uA
xm1 tail inp foldn vdd sg13_lv_pmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
xm2 tail inn foldp vdd sg13_lv_pmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
* tail, 13 times the vbp diode xm14 (65 uA)
xm3 tail vbp vdd vdd sg13_lv_pmos w=130u l=1u ng=26 as=26.2p ad=24.7p ps=150.5u pd=139.9u

* folding sinks on the CM control
* 27 fingers of the ibias diode's 5 um / 4.5 um, so cmc sits at vbn when they
* carry half the tail plus a load (45 uA). L = 4.5 um because the sink
* conductance sets the gain.
xm4 foldp cmc vss vss sg13_lv_nmos w=135u l=4.5u ng=27 as=26.4p ad=26.4p ps=150.6u pd=150.6u
xm5 foldn cmc vss vss sg13_lv_nmos w=135u l=4.5u ng=27 as=26.4p ad=26.4p ps=150.6u pd=150.6u

* output branch, 12 uA
* NMOS cascodes, weak inversion for a low Vdsat. L stays at 2 um because a
* longer gate loads the folding node and costs phase margin with p1 held.
xm6 otap vbnc foldp vss sg13_lv_nmos w=50u l=2u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
xm7 otan vbnc foldn vss sg13_lv_nmos w=50u l=2u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
* PMOS loads, 5 fingers of the vbp diode
xm8 loadp vbp vdd vdd sg13_lv_pmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
xm9 loadn vbp vdd vdd sg13_lv_pmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
* PMOS cascodes, weak inversion for a low Vdsat
xm10 otap vbpc loadp vdd sg13_lv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
xm11 otan vbpc loadn vdd sg13_lv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* bias from ibias
* diode for ibias, 6 sink fingers, so vbn is the sink gate bias at the sink density
xm12 vbn vbn vss vss sg13_lv_nmos w=30u l=4.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* Stacked diode at the cascode density. It biases the cascode of xm13, which
* then sees the same vds as xm12. It depends on ibias alone, so the mirrors
* have no state without current.
xm22 ibias ibias vbn vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* three sink fingers, 5 uA into the vbp diode
xm13 mirror vbn vss vss sg13_lv_nmos w=15u l=4.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
* half of xm22 for half its current
xm21 vbp ibias mirror vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* vbp diode, the unit of xm3 and xm8
xm14 vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* NMOS cascode bias
* A replica sink on vbn is fed 3/4 of its saturated current, so it sits at the
* triode edge of the sinks at every corner. The diode above it is a cascode at
* six times the cascode density and adds the margin, which leaves the folding
* nodes 30 to 50 mV above the sinks' Vdsat.
* 5 uA, a copy of the vbp diode
xm15 vbnc vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* one 3.5 um finger at the cascode L
xm16 vbnc vbnc sink_edge vss sg13_lv_nmos w=3.5u l=2u as=1.19p ad=1.19p ps=7.68u pd=7.68u
* four sink fingers, 6.7 uA when saturated
xm19 sink_edge vbn vss vss sg13_lv_nmos w=20u l=4.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* PMOS cascode bias
* The loads get the same scheme, a replica load fed about 3/4 of its saturated
* current under a narrow cascode diode, for 15 to 50 mV over the loads' Vdsat.
* three sink fingers, 5 uA
xm17 vbpc vbn vss vss sg13_lv_nmos w=15u l=4.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
* one 2 um finger at the cascode L
xm18 vbpc vbpc load_edge vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* three load fingers, 7.5 uA when saturated
xm20 load_edge vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* wiring
cw_foldp foldp vss 5f
cw_foldn foldn vss 5f
cw_tail tail vss 5f
cw_cmc cmc vss 10f
.ends
