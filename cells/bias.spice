* bias
.subckt bias en vcm iref g_in c_in vdd vss

* enable
xmen_p en_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmen_n en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoff_p pgate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoff_n ngate en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoff_c ncas en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* constant-gm core
* k is built from 8u fingers because one finger much wider than 16u models far below its share of current.
* lv nmos current still rises about 16% from 0.25 V to 0.95 V of drain at l = 20u, so every nmos mirror here is cascoded.
xmp1 pgate pgate vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp2 ncas pgate source source sg13_lv_pmos w=64u l=4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; k = 8, own well on its source
xrb vdd source vss rppd w=0.5u l=54.4u b=19 ; i_b = n u_t ln(8) / r_b
xmn1 n1 ngate vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1_c pgate ncas n1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 ngate ngate vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2_c ncas ncas ngate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
* an off lv nmos leaks nA into its drain at ff and 85 C, so the kick is a pmos into ncas, held near vdd by a copy of the unit diode once the core conducts.
* the kick is one current comparison and not a logic gate, because a gate makes it relax at a few hundred mV of a slow supply ramp.
xmsu ncas kick_n vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmku kick_n pgate vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmkm kick_n kick_b vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkd kick_b kick_b vss vss sg13_lv_nmos w=1.2u l=20u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 4:1, so xmkm pulls at most about a third of i_b against xmku
* xmkp and xmke in series carry tens of nA, less once vcm rises
xmkp kick_e vcm vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmke kick_b en_n kick_e vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkoff kick_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* outputs
xmiref iref_m ngate vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmiref_c iref ncas iref_m vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg_in g_in_m ngate vss vss sg13_lv_nmos w=4u l=20u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u ; 2 i_b, so the input pair stays lightly degenerated
xmg_in_c g_in ncas g_in_m vss sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u
xmc_in c_in_m ngate vss vss sg13_lv_nmos w=4u l=20u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u
xmc_in_c c_in ncas c_in_m vss sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u

* vcm reference
* 4 i_b into 1.5 r_b of the same rppd gives 6 n u_t ln(8), so vcm follows u_t and not vdd or the sheet resistance.
xmv vcm pgate vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xrv vcm vss vss rppd w=0.5u l=54.4u b=29

* estimated wire loads, about 0.1 fF per um of route
cw_en en vss 3f
cw_en_n en_n vss 5f
cw_pgate pgate vss 6f
cw_ngate ngate vss 5f
cw_ncas ncas vss 5f
cw_source source vss 3f
cw_n1 n1 vss 1f
cw_kick_n kick_n vss 2f
cw_kick_b kick_b vss 1f
cw_kick_e kick_e vss 1f
cw_iref_m iref_m vss 1f
cw_g_in_m g_in_m vss 1f
cw_c_in_m c_in_m vss 1f
.ends bias
