* kaoda_int2 second integrator
.subckt kaoda_int2 inp inn refp refn vcm vcmi ibias outp outn otap otan sump sumn cmc p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b dy dy_b dn dn_b vdd vss

* OTA
xota sump sumn otap otan cmc vbn ibias vdd vss kaoda_ota

* capacitors, p path into sumn
* Cs2 2 units, Cr2 1 unit, Cf2 4 units a side; top plate on the OTA side
* Cf2 is twice Cs2 so that int2 keeps u2 at half scale, as int1 does with u1.
* The loop is unchanged (Cs2/Cf2 = 1/2, Cr2/Cf2 = 1/4 on u1 at half scale)
* and u2 peaks near 0.15 V a side at -6 dBFS.
xc1 topp csbp cap_cmim w=12.9u l=12.9u
xc2 topp csbp cap_cmim w=12.9u l=12.9u
xc3 topp crbp cap_cmim w=12.9u l=12.9u
xc4 sumn outp cap_cmim w=12.9u l=12.9u
xc5 sumn outp cap_cmim w=12.9u l=12.9u
xc6 sumn outp cap_cmim w=12.9u l=12.9u
xc7 sumn outp cap_cmim w=12.9u l=12.9u

* capacitors, n path into sump
xc8 topn csbn cap_cmim w=12.9u l=12.9u
xc9 topn csbn cap_cmim w=12.9u l=12.9u
xc10 topn crbn cap_cmim w=12.9u l=12.9u
xc11 sump outn cap_cmim w=12.9u l=12.9u
xc12 sump outn cap_cmim w=12.9u l=12.9u
xc13 sump outn cap_cmim w=12.9u l=12.9u
xc14 sump outn cap_cmim w=12.9u l=12.9u

* input switches on int1's output
* TGs, a quarter of int1's for a quarter of the capacitance
xm1 inp p1d csbp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 inp p1d_b csbp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 inn p1d csbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 inn p1d_b csbn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference switches
xm5 refn dy crbp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 refn dy_b crbp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7 refp dy crbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 refp dy_b crbn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm9 refp dn crbp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 refp dn_b crbp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm11 refn dn crbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm12 refn dn_b crbn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bottom plates to vcm in p2
xm13 csbp p2d vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm14 csbp p2d_b vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm15 csbn p2d vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm16 csbn p2d_b vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm17 crbp p2d vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm18 crbp p2d_b vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm19 crbn p2d vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm20 crbn p2d_b vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* top-plate switches, NMOS alone at vcmi
xm21 topp p1t vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm22 topn p1t vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm23 topp p2t sumn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm24 topn p2t sump vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CMFB sense capacitors, 1 unit a side
xc15 cmc outp cap_cmim w=12.9u l=12.9u
xc16 cmc outn cap_cmim w=12.9u l=12.9u

* CMFB switched capacitors, 1 unit a side
* Charged to vcm - vbn in p1 and placed across the sense capacitors in p2.
xc17 cmtp cmbp cap_cmim w=12.9u l=12.9u
xc18 cmtn cmbn cap_cmim w=12.9u l=12.9u
xm25 cmbp p1t vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm26 cmbp p1t_b vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm27 cmbn p1t vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm28 cmbn p1t_b vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm29 cmtp p1t vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm30 cmtn p1t vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm31 cmbp p2t outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm32 cmbp p2t_b outp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm33 cmbn p2t outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm34 cmbn p2t_b outn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm35 cmtp p2t cmc vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm36 cmtn p2t cmc vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wiring and bottom-plate parasitics
* The two added Cf2 units a side put their bottom plates (5 fF each, as on
* csbp) on each output and their top plates and wiring on each summing node.
cw_sump sump vss 10f
cw_sumn sumn vss 10f
cw_topp topp vss 5f
cw_topn topn vss 5f
cw_csbp csbp vss 10f
cw_csbn csbn vss 10f
cw_crbp crbp vss 5f
cw_crbn crbn vss 5f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_otap otap vss 5f
cw_otan otan vss 5f
cw_cmc cmc vss 10f
.ends
