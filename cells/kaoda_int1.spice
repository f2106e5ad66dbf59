* kaoda_int1 first integrator with the DfDT test input
.subckt kaoda_int1 inp inn refp refn vcm vcmi ibias outp outn otap otan sump sumn cmc p1t p1t_b p2t p2t_b p2d p2d_b s1in s1in_b s1tp s1tp_b s1tn s1tn_b dy dy_b dn dn_b vdd vss

* OTA
xota sump sumn otap otan cmc vbn ibias vdd vss kaoda_ota

* sampling capacitors, p path into sumn
* Cs1 8 units, Cr1 8 units, Cf1 32 units a side; top plate on the OTA side
xc1 topp csbp cap_cmim w=12.9u l=12.9u
xc2 topp csbp cap_cmim w=12.9u l=12.9u
xc3 topp csbp cap_cmim w=12.9u l=12.9u
xc4 topp csbp cap_cmim w=12.9u l=12.9u
xc5 topp csbp cap_cmim w=12.9u l=12.9u
xc6 topp csbp cap_cmim w=12.9u l=12.9u
xc7 topp csbp cap_cmim w=12.9u l=12.9u
xc8 topp csbp cap_cmim w=12.9u l=12.9u
xc9 topp crbp cap_cmim w=12.9u l=12.9u
xc10 topp crbp cap_cmim w=12.9u l=12.9u
xc11 topp crbp cap_cmim w=12.9u l=12.9u
xc12 topp crbp cap_cmim w=12.9u l=12.9u
xc13 topp crbp cap_cmim w=12.9u l=12.9u
xc14 topp crbp cap_cmim w=12.9u l=12.9u
xc15 topp crbp cap_cmim w=12.9u l=12.9u
xc16 topp crbp cap_cmim w=12.9u l=12.9u
xc17 sumn outp cap_cmim w=12.9u l=12.9u
xc18 sumn outp cap_cmim w=12.9u l=12.9u
xc19 sumn outp cap_cmim w=12.9u l=12.9u
xc20 sumn outp cap_cmim w=12.9u l=12.9u
xc21 sumn outp cap_cmim w=12.9u l=12.9u
xc22 sumn outp cap_cmim w=12.9u l=12.9u
xc23 sumn outp cap_cmim w=12.9u l=12.9u
xc24 sumn outp cap_cmim w=12.9u l=12.9u
xc25 sumn outp cap_cmim w=12.9u l=12.9u
xc26 sumn outp cap_cmim w=12.9u l=12.9u
xc27 sumn outp cap_cmim w=12.9u l=12.9u
xc28 sumn outp cap_cmim w=12.9u l=12.9u
xc29 sumn outp cap_cmim w=12.9u l=12.9u
xc30 sumn outp cap_cmim w=12.9u l=12.9u
xc31 sumn outp cap_cmim w=12.9u l=12.9u
xc32 sumn outp cap_cmim w=12.9u l=12.9u
xc33 sumn outp cap_cmim w=12.9u l=12.9u
xc34 sumn outp cap_cmim w=12.9u l=12.9u
xc35 sumn outp cap_cmim w=12.9u l=12.9u
xc36 sumn outp cap_cmim w=12.9u l=12.9u
xc37 sumn outp cap_cmim w=12.9u l=12.9u
xc38 sumn outp cap_cmim w=12.9u l=12.9u
xc39 sumn outp cap_cmim w=12.9u l=12.9u
xc40 sumn outp cap_cmim w=12.9u l=12.9u
xc41 sumn outp cap_cmim w=12.9u l=12.9u
xc42 sumn outp cap_cmim w=12.9u l=12.9u
xc43 sumn outp cap_cmim w=12.9u l=12.9u
xc44 sumn outp cap_cmim w=12.9u l=12.9u
xc45 sumn outp cap_cmim w=12.9u l=12.9u
xc46 sumn outp cap_cmim w=12.9u l=12.9u
xc47 sumn outp cap_cmim w=12.9u l=12.9u
xc48 sumn outp cap_cmim w=12.9u l=12.9u

* sampling capacitors, n path into sump
xc49 topn csbn cap_cmim w=12.9u l=12.9u
xc50 topn csbn cap_cmim w=12.9u l=12.9u
xc51 topn csbn cap_cmim w=12.9u l=12.9u
xc52 topn csbn cap_cmim w=12.9u l=12.9u
xc53 topn csbn cap_cmim w=12.9u l=12.9u
xc54 topn csbn cap_cmim w=12.9u l=12.9u
xc55 topn csbn cap_cmim w=12.9u l=12.9u
xc56 topn csbn cap_cmim w=12.9u l=12.9u
xc57 topn crbn cap_cmim w=12.9u l=12.9u
xc58 topn crbn cap_cmim w=12.9u l=12.9u
xc59 topn crbn cap_cmim w=12.9u l=12.9u
xc60 topn crbn cap_cmim w=12.9u l=12.9u
xc61 topn crbn cap_cmim w=12.9u l=12.9u
xc62 topn crbn cap_cmim w=12.9u l=12.9u
xc63 topn crbn cap_cmim w=12.9u l=12.9u
xc64 topn crbn cap_cmim w=12.9u l=12.9u
xc65 sump outn cap_cmim w=12.9u l=12.9u
xc66 sump outn cap_cmim w=12.9u l=12.9u
xc67 sump outn cap_cmim w=12.9u l=12.9u
xc68 sump outn cap_cmim w=12.9u l=12.9u
xc69 sump outn cap_cmim w=12.9u l=12.9u
xc70 sump outn cap_cmim w=12.9u l=12.9u
xc71 sump outn cap_cmim w=12.9u l=12.9u
xc72 sump outn cap_cmim w=12.9u l=12.9u
xc73 sump outn cap_cmim w=12.9u l=12.9u
xc74 sump outn cap_cmim w=12.9u l=12.9u
xc75 sump outn cap_cmim w=12.9u l=12.9u
xc76 sump outn cap_cmim w=12.9u l=12.9u
xc77 sump outn cap_cmim w=12.9u l=12.9u
xc78 sump outn cap_cmim w=12.9u l=12.9u
xc79 sump outn cap_cmim w=12.9u l=12.9u
xc80 sump outn cap_cmim w=12.9u l=12.9u
xc81 sump outn cap_cmim w=12.9u l=12.9u
xc82 sump outn cap_cmim w=12.9u l=12.9u
xc83 sump outn cap_cmim w=12.9u l=12.9u
xc84 sump outn cap_cmim w=12.9u l=12.9u
xc85 sump outn cap_cmim w=12.9u l=12.9u
xc86 sump outn cap_cmim w=12.9u l=12.9u
xc87 sump outn cap_cmim w=12.9u l=12.9u
xc88 sump outn cap_cmim w=12.9u l=12.9u
xc89 sump outn cap_cmim w=12.9u l=12.9u
xc90 sump outn cap_cmim w=12.9u l=12.9u
xc91 sump outn cap_cmim w=12.9u l=12.9u
xc92 sump outn cap_cmim w=12.9u l=12.9u
xc93 sump outn cap_cmim w=12.9u l=12.9u
xc94 sump outn cap_cmim w=12.9u l=12.9u
xc95 sump outn cap_cmim w=12.9u l=12.9u
xc96 sump outn cap_cmim w=12.9u l=12.9u

* input switches
* TGs of about 12 kOhm at mid-rail at ss, 1.08 V, -40 C (26 ns with 2 pF and 1 kOhm)
xm1 inp s1in csbp vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2 inp s1in_b csbp vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm3 inn s1in csbn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 inn s1in_b csbn vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* test switches, exact copies of the input TGs
xm5 refp s1tp csbp vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm6 refp s1tp_b csbp vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm7 refn s1tp csbn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm8 refn s1tp_b csbn vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm9 refn s1tn csbp vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm10 refn s1tn_b csbp vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm11 refp s1tn csbn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm12 refp s1tn_b csbn vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* reference switches
xm13 refn dy crbp vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm14 refn dy_b crbp vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm15 refp dy crbn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm16 refp dy_b crbn vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm17 refp dn crbp vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm18 refp dn_b crbp vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm19 refn dn crbn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm20 refn dn_b crbn vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* bottom plates to vcm in p2
xm21 csbp p2d vcm vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm22 csbp p2d_b vcm vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm23 csbn p2d vcm vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm24 csbn p2d_b vcm vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm25 crbp p2d vcm vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm26 crbp p2d_b vcm vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm27 crbn p2d vcm vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm28 crbn p2d_b vcm vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* top-plate switches
* NMOS alone at vcmi, 2 um for about 1.5 kOhm at ss
xm29 topp p1t vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm30 topn p1t vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm31 topp p2t sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm32 topn p2t sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CMFB sense capacitors, 2 units a side
xc97 cmc outp cap_cmim w=12.9u l=12.9u
xc98 cmc outp cap_cmim w=12.9u l=12.9u
xc99 cmc outn cap_cmim w=12.9u l=12.9u
xc100 cmc outn cap_cmim w=12.9u l=12.9u

* CMFB switched capacitors, 1 unit a side
* Charged to vcm - vbn in p1 and placed across the sense capacitors in p2.
xc101 cmtp cmbp cap_cmim w=12.9u l=12.9u
xc102 cmtn cmbn cap_cmim w=12.9u l=12.9u
xm33 cmbp p1t vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm34 cmbp p1t_b vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm35 cmbn p1t vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm36 cmbn p1t_b vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm37 cmtp p1t vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm38 cmtn p1t vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm39 cmbp p2t outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm40 cmbp p2t_b outp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm41 cmbn p2t outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm42 cmbn p2t_b outn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm43 cmtp p2t cmc vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm44 cmtn p2t cmc vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wiring and bottom-plate parasitics
cw_sump sump vss 10f
cw_sumn sumn vss 10f
cw_topp topp vss 10f
cw_topn topn vss 10f
cw_csbp csbp vss 20f
cw_csbn csbn vss 20f
cw_crbp crbp vss 20f
cw_crbn crbn vss 20f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_otap otap vss 5f
cw_otan otan vss 5f
cw_cmc cmc vss 10f
.ends
