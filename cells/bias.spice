* bias
.subckt bias en vcm iref g_in c_in vdd vss

* enable
xmen_p en_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; en inverter
xmen_n en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; en inverter
xmoff_p pgate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos gates to vdd when disabled
xmoff_n ngate en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nmos gates to vss when disabled
xmoff_c ncas en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; cascode gates to vss when disabled

* constant-gm core
* k is built from 8u fingers because one finger much wider than 16u models far below its share of current.
* lv nmos current still rises about 16% from 0.25 V to 0.95 V of drain at l = 20u, so every nmos mirror here is cascoded.
xmp1 pgate pgate vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; unit diode
xmp2 ncas pgate source source sg13_lv_pmos w=64u l=4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; k = 8 fingers, own well on its source
xrb vdd source vss rppd w=0.5u l=54.4u b=19 ; r_b sets i_b = n u_t ln(8) / r_b
xmn1 n1 ngate vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xmn1_c pgate ncas n1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror cascode
xmn2 ngate ngate vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked diode, bottom
xmn2_c ncas ncas ngate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked diode, top

* start-up
* the pull-up mirrors the top divider diode, so the residual start-up current stays near 1/8 of the divider current.
xmsu pgate kick vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls pgate low while the core is off
xmku1 kick1 mid1 vdd vdd sg13_lv_pmos w=1u l=24u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak pull-up
xmku2 kick mid1 kick1 vdd sg13_lv_pmos w=1u l=24u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pull-up
xmkd1 kick ngate vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ends the kick once the core conducts
xmkd2 kick ngate vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ends the kick, second unit
xmkoff kick en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; no kick when disabled

* outputs
xmiref iref_m ngate vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; trim reference
xmiref_c iref ncas iref_m vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode
xmg_in g_in_m ngate vss vss sg13_lv_nmos w=4u l=20u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u ; input transconductor at 2 i_b, so its pair stays lightly degenerated
xmg_in_c g_in ncas g_in_m vss sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u ; cascode
xmc_in c_in_m ngate vss vss sg13_lv_nmos w=4u l=20u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u ; its cmfb, same current
xmc_in_c c_in ncas c_in_m vss sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u ; cascode

* vcm = vdd / 3
xmv1 mid1 mid1 vdd vdd sg13_lv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; divider diode
xmv2 vcm vcm mid1 mid1 sg13_lv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; divider diode, own well
xmv3 mid3 mid3 vcm vcm sg13_lv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; divider diode, own well
xmvoff mid3 en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; divider enable
* estimated wire loads, about 0.1 fF per um of route
cw_en_n en_n vss 1f
cw_pgate pgate vss 5f ; gate line of the core pmos
cw_ngate ngate vss 5f ; gate line of every nmos mirror
cw_ncas ncas vss 5f ; gate line of every nmos cascode
cw_source source vss 3f ; end of r_b
cw_n1 n1 vss 1f
cw_kick kick vss 2f
cw_kick1 kick1 vss 1f
cw_mid1 mid1 vss 2f
cw_mid3 mid3 vss 1f
cw_iref_m iref_m vss 1f
cw_g_in_m g_in_m vss 1f
cw_c_in_m c_in_m vss 1f
.ends bias
