* trim
.subckt trim trim0 trim1 trim2 trim3 trim4 iref g_src g_load g_a1 g_a2 g_b1 g_b2 c_src c_load c_a1 c_a2 c_b1 c_b2 band0 band1 band0_n band1_n vdd vss

* segment decode
* seg1_n = nor(trim3, trim4)
xmnor_p1 nor1 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnor_p2 seg1_n trim4 nor1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnor_n1 seg1_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnor_n2 seg1_n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminv1_p seg1 seg1_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminv1_n seg1 seg1_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* seg2_n = not trim4
xminv2_p seg2_n trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminv2_n seg2_n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* seg3_n = nand(trim3, trim4)
xmnand_p1 seg3_n trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnand_p2 seg3_n trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnand_n1 seg3_n trim3 nand1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnand_n2 nand1 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminv3_p seg3 seg3_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminv3_n seg3 seg3_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* lsb decode
xminvb0_p trim0_n trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvb0_n trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvb1_p trim1_n trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvb1_n trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvb2_p trim2_n trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvb2_n trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* band lines
xminvband0_p band0_n band0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvband0_n band0_n band0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvband1_p band1_n band1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvband1_n band1_n band1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference input
xmref iref iref vdd vdd sg13_lv_pmos w=112u l=8u ng=112 as=21.58p ad=21.28p ps=157.2u pd=154.6u

* a code sets base_j + k unit_j, segment j from trim4 and trim3, k from trim2..trim0.
* gm loses degeneration as its current rises, so the unit grows faster than the base (3.6% of it in segment 0,
* 5.4% in segment 3), which holds the largest gm step near 2.3% and gives gm 0.75 to 1.30 of the mid code's.
* idle legs are steered to a rail rather than cut, because an off switch leaks several nA at fast_hot and bends the law.

* base, 61 : 79 : 104 : 142 fingers
xmbase0 out_cas iref vdd vdd sg13_lv_pmos w=61u l=8u ng=61 as=11.74p ad=11.74p ps=85.48u pd=85.48u
xmbase1 base1_d iref vdd vdd sg13_lv_pmos w=18u l=8u ng=18 as=3.72p ad=3.42p ps=27.44u pd=24.84u
xmbase2 base2_d iref vdd vdd sg13_lv_pmos w=25u l=8u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u
xmbase3 base3_d iref vdd vdd sg13_lv_pmos w=38u l=8u ng=38 as=7.52p ad=7.22p ps=55.04u pd=52.44u
* switches and idle legs
xmbsw1 out_cas seg1_n base1_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbsw2 out_cas seg2_n base2_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbsw3 out_cas seg3_n base3_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbdump1 vss seg1 base1_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbdump2 vss trim4 base2_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbdump3 vss seg3 base3_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* unit, 13 : 19 : 27 : 46 fingers over a 6-finger lsb diode
xmseg0 turn_cas iref vdd vdd sg13_lv_pmos w=13u l=8u ng=13 as=2.62p ad=2.62p ps=19.24u pd=19.24u
xmseg1 seg1_d iref vdd vdd sg13_lv_pmos w=6u l=8u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
xmseg2 seg2_d iref vdd vdd sg13_lv_pmos w=8u l=8u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xmseg3 seg3_d iref vdd vdd sg13_lv_pmos w=19u l=8u ng=19 as=3.76p ad=3.76p ps=27.52u pd=27.52u
* switches and idle legs
xmsw1 turn_cas seg1_n seg1_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsw2 turn_cas seg2_n seg2_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsw3 turn_cas seg3_n seg3_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdump1 vss seg1 seg1_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdump2 vss trim4 seg2_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdump3 vss seg3 seg3_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascoded turnaround to the lsb reference
* lv nmos current rises about 12% from 0.25 V to 0.95 V of drain even at l = 40u, so every nmos mirror has matched drains.
xmturn turn_gate turn_gate vss vss sg13_lv_nmos w=2u l=40u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmturn_c turn_cas turn_cas turn_gate vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* copy
xmturn_copy turn_m turn_gate vss vss sg13_lv_nmos w=2u l=40u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmturn_copy_c lsb_gate turn_cas turn_m vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* lsb legs, 1, 2 and 4 fingers against a 6-finger diode
xmlsb lsb_gate lsb_gate vdd vdd sg13_lv_pmos w=6u l=8u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u ; one finger carries a sixth of the unit leg
xmbit0 bit0_d lsb_gate vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbit1 bit1_d lsb_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmbit2 bit2_d lsb_gate vdd vdd sg13_lv_pmos w=4u l=8u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* switches and idle legs
xmsb0 out_cas trim0_n bit0_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsb1 out_cas trim1_n bit1_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsb2 out_cas trim2_n bit2_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdumpb0 vss trim0 bit0_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdumpb1 vss trim1 bit1_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdumpb2 vss trim2 bit2_d vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output reference
xmout out_gate out_gate vss vss sg13_lv_nmos w=2u l=40u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmout_c out_cas out_cas out_gate vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* unit outputs, the code's current
xmg_src g_src_m out_gate vss vss sg13_lv_nmos w=2u l=40u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmg_src_c g_src out_cas g_src_m vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmg_load g_load_m out_gate vss vss sg13_lv_nmos w=2u l=40u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmg_load_c g_load out_cas g_load_m vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmc_src c_src_m out_gate vss vss sg13_lv_nmos w=2u l=40u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmc_src_c c_src out_cas c_src_m vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmc_load c_load_m out_gate vss vss sg13_lv_nmos w=2u l=40u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmc_load_c c_load out_cas c_load_m vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* gyrator outputs, 1.5 times the code's current, legs matched
xmg_a1 g_a1_m out_gate vss vss sg13_lv_nmos w=3u l=40u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmg_a1_c g_a1 out_cas g_a1_m vss sg13_lv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmg_a2 g_a2_m out_gate vss vss sg13_lv_nmos w=3u l=40u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmg_a2_c g_a2 out_cas g_a2_m vss sg13_lv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmg_b1 g_b1_m out_gate vss vss sg13_lv_nmos w=3u l=40u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmg_b1_c g_b1 out_cas g_b1_m vss sg13_lv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmg_b2 g_b2_m out_gate vss vss sg13_lv_nmos w=3u l=40u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmg_b2_c g_b2 out_cas g_b2_m vss sg13_lv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmc_a1 c_a1_m out_gate vss vss sg13_lv_nmos w=3u l=40u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmc_a1_c c_a1 out_cas c_a1_m vss sg13_lv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmc_a2 c_a2_m out_gate vss vss sg13_lv_nmos w=3u l=40u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmc_a2_c c_a2 out_cas c_a2_m vss sg13_lv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmc_b1 c_b1_m out_gate vss vss sg13_lv_nmos w=3u l=40u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmc_b1_c c_b1 out_cas c_b1_m vss sg13_lv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmc_b2 c_b2_m out_gate vss vss sg13_lv_nmos w=3u l=40u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xmc_b2_c c_b2 out_cas c_b2_m vss sg13_lv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* estimated wire loads, about 0.1 fF per um of route
cw_nor1 nor1 vss 1f
cw_nand1 nand1 vss 1f
cw_seg1_n seg1_n vss 3f ; runs to both segment arrays
cw_seg2_n seg2_n vss 3f
cw_seg3_n seg3_n vss 3f
cw_seg1 seg1 vss 3f
cw_seg3 seg3 vss 3f
cw_trim0_n trim0_n vss 2f
cw_trim1_n trim1_n vss 2f
cw_trim2_n trim2_n vss 2f
cw_iref iref vss 20f ; gate line along the 280 fingers of the reference and segment arrays
cw_base1_d base1_d vss 2f
cw_base2_d base2_d vss 2f
cw_base3_d base3_d vss 2f
cw_seg1_d seg1_d vss 2f
cw_seg2_d seg2_d vss 2f
cw_seg3_d seg3_d vss 2f
cw_turn_gate turn_gate vss 2f
cw_turn_cas turn_cas vss 3f
cw_turn_m turn_m vss 1f
cw_lsb_gate lsb_gate vss 2f
cw_bit0_d bit0_d vss 1f
cw_bit1_d bit1_d vss 1f
cw_bit2_d bit2_d vss 1f
cw_out_gate out_gate vss 10f ; gate line of the twelve output mirrors
cw_out_cas out_cas vss 10f ; gate line of their cascodes
cw_g_src_m g_src_m vss 1f
cw_g_load_m g_load_m vss 1f
cw_c_src_m c_src_m vss 1f
cw_c_load_m c_load_m vss 1f
cw_g_a1_m g_a1_m vss 1f
cw_g_a2_m g_a2_m vss 1f
cw_g_b1_m g_b1_m vss 1f
cw_g_b2_m g_b2_m vss 1f
cw_c_a1_m c_a1_m vss 1f
cw_c_a2_m c_a2_m vss 1f
cw_c_b1_m c_b1_m vss 1f
cw_c_b2_m c_b2_m vss 1f
.ends trim
