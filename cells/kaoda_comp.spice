* kaoda_comp: StrongARM latch with a NAND set-reset latch
.subckt kaoda_comp inp inn clk y yb vdd vss

* tail and input pair
xm_tail tail clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small tail drop so the pair still conducts with its gates at vcm = 0.54 V (ss, -40 C)
xm_inp intp inp tail vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4 um2 of gate for offset, W/L of 16 keeps most of the 4u/0.2u pair's gm at low overdrive
xm_inn intn inn tail vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xm_inp

* cross-coupled pair
xm_latn_p lat_p lat_n intp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum L for speed, and small to keep the latch nodes light
xm_latn_n lat_n lat_p intn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xm_latn_p
xm_latp_p lat_p lat_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5x the NMOS to balance regeneration
xm_latp_n lat_n lat_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches xm_latp_p

* reset devices
xm_rst_sp lat_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, since the 470 ns reset leaves ample time to precharge
xm_rst_sn lat_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xm_rst_sp
xm_rst_ip intp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; also precharges the pair drains, which removes memory of the last decision
xm_rst_in intn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xm_rst_ip

* buffers, so both latch nodes see the same load in either state
xm_bs1_n set lat_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small input load on the latch node
xm_bs1_p set lat_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as wide as the NMOS to keep the input load small
xm_br1_n reset lat_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xm_bs1_n
xm_br1_p reset lat_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xm_bs1_p
xm_bs2_n set_b set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one NAND input
xm_bs2_p set_b set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xm_br2_n reset_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xm_bs2_n
xm_br2_p reset_b reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xm_bs2_p

* set-reset latch, y = nand(set_b, yb)
xm_sy_n1 y set_b sy_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair pulls 20 fF down in about 1 ns at ss
xm_sy_n2 sy_mid yb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xm_sy_n1
xm_sy_p1 y set_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a single PMOS pulls up, so it matches the series NMOS
xm_sy_p2 y yb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xm_sy_p1

* yb = nand(reset_b, y)
xm_sr_n1 yb reset_b sr_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror of xm_sy_n1
xm_sr_n2 sr_mid y vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xm_sy_n2
xm_sr_p1 yb reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xm_sy_p1
xm_sr_p2 yb y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xm_sy_p2

* wire loads
cw_intp intp vss 1f
cw_intn intn vss 1f
cw_lat_p lat_p vss 2f
cw_lat_n lat_n vss 2f
cw_set_b set_b vss 1f
cw_reset_b reset_b vss 1f
cw_y y vss 5f
cw_yb yb vss 5f
.ends
