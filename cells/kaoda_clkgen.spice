* kaoda_clkgen: switch phases, delayed bottom-plate phases, decode and comparator clock
.subckt kaoda_clkgen p1 p2 test tdata y p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b s1in s1in_b s1tp s1tp_b s1tn s1tn_b dy dy_b dn dn_b clkc vdd vss

* delay bias
* A beta multiplier in weak inversion sets a PTAT drop across rsil, whose own
* temperature coefficient nearly cancels it, so the ramp current moves by
* under 10% over temperature and barely follows vdd.
xm_bias_mirror_n bias_n bias_p vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L keeps the 1:1 mirror accurate
xm_bias_mirror_p bias_p bias_p vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xm_bias_mirror_n
xm_bias_diode bias_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; weak inversion at 1.3 uA
xm_bias_wide bias_p bias_n bias_r vss sg13_lv_nmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; K = 8 against xm_bias_diode
xr_bias bias_r vss vss rsil w=0.5u l=200u b=19 ; about 55 kOhm sets 1.3 uA at tt
* The core also has a state with no current. A leak into bias_n leaves it
* only the working state and starts it before the end of a 2 us supply ramp.
xm_bias_start bias_n vss vdd vdd sg13_lv_pmos w=0.15u l=100u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 30 to 100 nA, a few percent of the core
xm_bias_copy sink_bias bias_p vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the core current into the sink diode
xm_bias_sink sink_bias sink_bias vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L, so the sinks copy it at any drain voltage

* select inversion
xm_tdata_inv_n tdata_b tdata vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tdata settles long before p1
xm_tdata_inv_p tdata_b tdata vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges

* p1 gated by p2d
* p1 waits for p2_late, a slow copy of p2d_b, so the phases stay apart even
* if the clock gap shrinks.
xm_p1_gate_n1 p1_on_b p1 p1_gate_s vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series pair into the p1t driver
xm_p1_gate_n2 p1_gate_s p2_late vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series pair into the p1t driver
xm_p1_gate_p1 p1_on_b p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; single pull-up starts the p1 delay
xm_p1_gate_p2 p1_on_b p2_late vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; single pull-up starts the p1 delay

* p1t drivers
xm_p1t_n p1t p1_on_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 150 fF edge well under 1 ns at ss
xm_p1t_p p1t p1_on_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for equal edges
xm_p1t_b_n p1t_b p1t vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the p1t driver
xm_p1t_b_p p1t_b p1t vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for equal edges

* p1 falling edge delay
* p1_ramp is held at vdd while p1 is on. When p1 ends, a current sink
* discharges it, and p1d falls once the ramp crosses the sense threshold.
xm_p1_ramp_reset p1_ramp p1_on_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outruns the sink, so p1d rises at once
xm_p1_ramp_sink p1_ramp sink_bias vss vss sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u ; five times xm_bias_sink, 6.6 uA at tt
* The ramp capacitor is a PMOS, which stays depleted until the ramp is |Vtp|
* below vdd. It therefore holds less charge where the threshold is high (ss
* and cold), and that offsets the lower core current there.
xm_p1_ramp_cap vdd p1_ramp vdd vdd sg13_lv_pmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; with the sink, sets the delay
* The sense NMOS is twice the PMOS, so the threshold leans towards Vtn. It
* trips earlier where Vtn is high, which offsets the slow corners once more.
xm_p1_sense_n p1_sense p1_ramp vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the PMOS, threshold below mid-supply
xm_p1_sense_p p1_sense p1_ramp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives p1d fast enough off the slow ramp

* p1d drivers
xm_p1d_n p1d p1_sense vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 150 fF and three decode gates, falling edge first
xm_p1d_p p1d p1_sense vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as wide as the NMOS to unload the sense node
xm_p1d_b_n p1d_b p1d vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 150 fF and two NOR gates
xm_p1d_b_p p1d_b p1d vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for equal edges

* p1 interlock
* p1_late rises well after p1d_b and after the last decoded control has turned
* off, so p2 cannot start while any p1 control is still on.
xm_p1_late_n p1_late p1d vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, its falling edge is not timed
xm_p1_late_p p1_late p1d vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L, about 1 ns into the p2 gate

* s1in decode
* NOR of p1d_b and test gives s1in itself, so test needs no inverter.
xm_s1in_gate_n1 s1in p1d_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 100 fF fall at the end of p1
xm_s1in_gate_n2 s1in test vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 100 fF fall when test rises
xm_s1in_gate_p1 s1in p1d_b s1in_gate_s vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; p1d_b arrives last and sits next to the output
xm_s1in_gate_p2 s1in_gate_s test vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; series pair, four times the NMOS
xm_s1in_b_n s1in_b s1in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 100 fF edge well under 1 ns at ss
xm_s1in_b_p s1in_b s1in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice the NMOS for equal edges

* s1tp and s1tn decode
* Both NAND3 share the p1d and test devices at the foot of their stacks.
xm_s1t_gate_n1 s1t_gate_s2 p1d vss vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u ; three in series into 100 fF
xm_s1t_gate_n2 s1t_gate_s1 test s1t_gate_s2 vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u ; three in series into 100 fF
xm_s1tp_gate_n s1tp_b tdata s1t_gate_s1 vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u ; three in series into 100 fF
xm_s1tn_gate_n s1tn_b tdata_b s1t_gate_s1 vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u ; three in series into 100 fF
xm_s1tp_gate_p1 s1tp_b p1d vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 100 fF rise at the end of p1
xm_s1tp_gate_p2 s1tp_b test vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same as the p1d pull-up
xm_s1tp_gate_p3 s1tp_b tdata vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same as the p1d pull-up
xm_s1tn_gate_p1 s1tn_b p1d vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 100 fF rise at the end of p1
xm_s1tn_gate_p2 s1tn_b test vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same as the p1d pull-up
xm_s1tn_gate_p3 s1tn_b tdata_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same as the p1d pull-up
xm_s1tp_n s1tp s1tp_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 100 fF edge well under 1 ns at ss
xm_s1tp_p s1tp s1tp_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice the NMOS for equal edges
xm_s1tn_n s1tn s1tn_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 100 fF edge well under 1 ns at ss
xm_s1tn_p s1tn s1tn_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice the NMOS for equal edges

* dy decode
xm_dy_gate_n1 dy_b p1d dy_gate_s vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; p1d arrives last and sits next to the output
xm_dy_gate_n2 dy_gate_s y vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; two in series into 100 fF
xm_dy_gate_p1 dy_b p1d vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 100 fF rise at the end of p1
xm_dy_gate_p2 dy_b y vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same as the p1d pull-up
xm_dy_n dy dy_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 100 fF edge well under 1 ns at ss
xm_dy_p dy dy_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice the NMOS for equal edges

* dn decode
* NOR of p1d_b and y gives dn itself, so y needs no inverter.
xm_dn_gate_n1 dn p1d_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 100 fF fall at the end of p1
xm_dn_gate_n2 dn y vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 100 fF fall when y rises
xm_dn_gate_p1 dn p1d_b dn_gate_s vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; p1d_b arrives last and sits next to the output
xm_dn_gate_p2 dn_gate_s y vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; series pair, four times the NMOS
xm_dn_b_n dn_b dn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 100 fF edge well under 1 ns at ss
xm_dn_b_p dn_b dn vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice the NMOS for equal edges

* p2 gated by p1d
xm_p2_gate_n1 p2_on_b p2 p2_gate_s vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches the p1 gate
xm_p2_gate_n2 p2_gate_s p1_late vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches the p1 gate
xm_p2_gate_p1 p2_on_b p2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches the p1 gate
xm_p2_gate_p2 p2_on_b p1_late vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches the p1 gate

* p2t drivers
xm_p2t_n p2t p2_on_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 150 fF edge well under 1 ns at ss
xm_p2t_p p2t p2_on_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for equal edges
xm_p2t_b_n p2t_b p2t vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the p2t driver
xm_p2t_b_p p2t_b p2t vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for equal edges

* p2 falling edge delay
xm_p2_ramp_reset p2_ramp p2_on_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the p1 delay
xm_p2_ramp_sink p2_ramp sink_bias vss vss sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u ; matches the p1 delay
xm_p2_ramp_cap vdd p2_ramp vdd vdd sg13_lv_pmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the p1 delay
xm_p2_sense_n p2_sense p2_ramp vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the p1 delay
xm_p2_sense_p p2_sense p2_ramp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the p1 delay

* p2d drivers
xm_p2d_n p2d p2_sense vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 150 fF, falling edge first
xm_p2d_p p2d p2_sense vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as wide as the NMOS to unload the sense node
xm_p2d_b_n p2d_b p2d vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the p2d driver
xm_p2d_b_p p2d_b p2d vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for equal edges

* p2 interlock
xm_p2_late_n p2_late p2d vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches the p1 interlock
xm_p2_late_p p2_late p2d vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the p1 interlock

* comparator clock
* clkc rises when p2t falls, so the comparator evaluates only after the p2 top plates open.
xm_clkc_n clkc p2t vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 20 fF edge under 0.5 ns
xm_clkc_p clkc p2t vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges

* wire loads
cw_p1t p1t vss 20f
cw_p1t_b p1t_b vss 20f
cw_p2t p2t vss 20f
cw_p2t_b p2t_b vss 20f
cw_p1d p1d vss 20f
cw_p1d_b p1d_b vss 20f
cw_p2d p2d vss 20f
cw_p2d_b p2d_b vss 20f
cw_s1in s1in vss 10f
cw_s1in_b s1in_b vss 10f
cw_s1tp s1tp vss 10f
cw_s1tp_b s1tp_b vss 10f
cw_s1tn s1tn vss 10f
cw_s1tn_b s1tn_b vss 10f
cw_dy dy vss 10f
cw_dy_b dy_b vss 10f
cw_dn dn vss 10f
cw_dn_b dn_b vss 10f
cw_clkc clkc vss 10f
cw_p1_ramp p1_ramp vss 2f
cw_p2_ramp p2_ramp vss 2f
cw_p1_late p1_late vss 2f
cw_p2_late p2_late vss 2f
cw_sink_bias sink_bias vss 5f
.ends
