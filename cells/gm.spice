* gm
* the defaults are the sizes of the drawn core, and gin at 2 i_b sets lengths of its own
* band sections a (1x) and b (2x) copy the main section at its current density, so gm scales by band code + 1
.subckt gm inp inn outp outn cmc ibias vcm band0 band0_n band1 band1_n vdd vss lrd=875u lpair=4u ltail=14u lref=13u

* bias mirror and tails
xbias ibias ibias vdd vdd sg13_lv_pmos w=3u l={ltail} as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtailp srcp ibias vdd vdd sg13_lv_pmos w=3u l={ltail} as=1.02p ad=1.02p ps=6.68u pd=6.68u ; long for low noise, 3u for vdss at code 31, fast_hot, 1.08 V
xtailn srcn ibias vdd vdd sg13_lv_pmos w=3u l={ltail} as=1.02p ad=1.02p ps=6.68u pd=6.68u

* input pair
* bulks tie to their own sources so that gmb does not scale R_D
xpairp outp inn srcp srcp sg13_lv_pmos w=20u l={lpair} ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; weak inversion, long for output resistance
xpairn outn inp srcn srcn sg13_lv_pmos w=20u l={lpair} ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* R_D as 20 equal rppd segments, drawn one device each, because every rppd carries its own end resistance
xrd1 srcp rd1 vss rppd w=0.5u l={lrd/20}
xrd2 rd1 rd2 vss rppd w=0.5u l={lrd/20}
xrd3 rd2 rd3 vss rppd w=0.5u l={lrd/20}
xrd4 rd3 rd4 vss rppd w=0.5u l={lrd/20}
xrd5 rd4 rd5 vss rppd w=0.5u l={lrd/20}
xrd6 rd5 rd6 vss rppd w=0.5u l={lrd/20}
xrd7 rd6 rd7 vss rppd w=0.5u l={lrd/20}
xrd8 rd7 rd8 vss rppd w=0.5u l={lrd/20}
xrd9 rd8 rd9 vss rppd w=0.5u l={lrd/20}
xrd10 rd9 rd10 vss rppd w=0.5u l={lrd/20}
xrd11 rd10 rd11 vss rppd w=0.5u l={lrd/20}
xrd12 rd11 rd12 vss rppd w=0.5u l={lrd/20}
xrd13 rd12 rd13 vss rppd w=0.5u l={lrd/20}
xrd14 rd13 rd14 vss rppd w=0.5u l={lrd/20}
xrd15 rd14 rd15 vss rppd w=0.5u l={lrd/20}
xrd16 rd15 rd16 vss rppd w=0.5u l={lrd/20}
xrd17 rd16 rd17 vss rppd w=0.5u l={lrd/20}
xrd18 rd17 rd18 vss rppd w=0.5u l={lrd/20}
xrd19 rd18 rd19 vss rppd w=0.5u l={lrd/20}
xrd20 rd19 srcn vss rppd w=0.5u l={lrd/20}

* cascoded loads
xcascp outp vcas dropp vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadp dropp cmc vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide for a low vdss at code 31, long for low gm and noise
xcascn outn vcas dropn vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadn dropn cmc vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gate
* the replica holds the load drains at a fixed voltage above vss, about 0.14 V (slow_cold, code 0) to 0.28 V
* (fast_hot, code 31). each cascode gets the rest of the output's voltage, vcm less the swing (37 mV a side at
* mid), so the stack needs vcm to be a fixed reference and not a fraction of vdd.
xtailc vcas ibias vdd vdd sg13_lv_pmos w=3u l={ltail} as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcascref vcas vcas dropref vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of the cascodes
xloadref dropref vcas vss vss sg13_lv_nmos w=0.5u l={lref} as=0.17p ad=0.17p ps=1.68u pd=1.68u ; longer raises the load drains

* section a, on with band0
* switched at gates and wells only. an off pair at V_SG = V_SD = 0 still conducts tens of nS at fast_hot with
* its bulk at its source, so its well goes to vdd while off and its sources are held at vcm, never at vdd.
xtailon_a tail_a band0_n ibias vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long against leakage into the bias line
xtailoff_a tail_a band0 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtailp_a srcp_a tail_a vdd vdd sg13_lv_pmos w=3u l={ltail} as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtailn_a srcn_a tail_a vdd vdd sg13_lv_pmos w=3u l={ltail} as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpairp_a outp inn srcp_a wellp_a sg13_lv_pmos w=20u l={lpair} ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpairn_a outn inp srcn_a welln_a sg13_lv_pmos w=20u l={lpair} ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xwellp_a wellp_a band0_n srcp_a vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xliftp_a wellp_a band0 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwelln_a welln_a band0_n srcn_a vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xliftn_a welln_a band0 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdp_a srcp_a band0_n vcm vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdn_a srcn_a band0_n vcm vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrd1_a srcp_a rd_a1 vss rppd w=0.5u l={lrd/20}
xrd2_a rd_a1 rd_a2 vss rppd w=0.5u l={lrd/20}
xrd3_a rd_a2 rd_a3 vss rppd w=0.5u l={lrd/20}
xrd4_a rd_a3 rd_a4 vss rppd w=0.5u l={lrd/20}
xrd5_a rd_a4 rd_a5 vss rppd w=0.5u l={lrd/20}
xrd6_a rd_a5 rd_a6 vss rppd w=0.5u l={lrd/20}
xrd7_a rd_a6 rd_a7 vss rppd w=0.5u l={lrd/20}
xrd8_a rd_a7 rd_a8 vss rppd w=0.5u l={lrd/20}
xrd9_a rd_a8 rd_a9 vss rppd w=0.5u l={lrd/20}
xrd10_a rd_a9 rd_a10 vss rppd w=0.5u l={lrd/20}
xrd11_a rd_a10 rd_a11 vss rppd w=0.5u l={lrd/20}
xrd12_a rd_a11 rd_a12 vss rppd w=0.5u l={lrd/20}
xrd13_a rd_a12 rd_a13 vss rppd w=0.5u l={lrd/20}
xrd14_a rd_a13 rd_a14 vss rppd w=0.5u l={lrd/20}
xrd15_a rd_a14 rd_a15 vss rppd w=0.5u l={lrd/20}
xrd16_a rd_a15 rd_a16 vss rppd w=0.5u l={lrd/20}
xrd17_a rd_a16 rd_a17 vss rppd w=0.5u l={lrd/20}
xrd18_a rd_a17 rd_a18 vss rppd w=0.5u l={lrd/20}
xrd19_a rd_a18 rd_a19 vss rppd w=0.5u l={lrd/20}
xrd20_a rd_a19 srcn_a vss rppd w=0.5u l={lrd/20}
xcascp_a outp vcas dropp_a vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadp_a dropp_a load_a vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcascn_a outn vcas dropn_a vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadn_a dropn_a load_a vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the pass and shunt at the load gates are of minimum length, where the halo keeps their off leakage and their gate
* tunnelling into cmc lowest; a long pass tunnels 10 nA from band0 into cmc at fast_hot
xloadon_a load_a band0 cmc vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloadoff_a load_a band0_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* section b, on with band1, twice section a with its R_D as two chains in parallel
xtailon_b tail_b band1_n ibias vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtailoff_b tail_b band1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtailp_b srcp_b tail_b vdd vdd sg13_lv_pmos w=6u l={ltail} ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xtailn_b srcn_b tail_b vdd vdd sg13_lv_pmos w=6u l={ltail} ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpairp_b outp inn srcp_b wellp_b sg13_lv_pmos w=40u l={lpair} ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xpairn_b outn inp srcn_b welln_b sg13_lv_pmos w=40u l={lpair} ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xwellp_b wellp_b band1_n srcp_b vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xliftp_b wellp_b band1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwelln_b welln_b band1_n srcn_b vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xliftn_b welln_b band1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdp_b srcp_b band1_n vcm vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdn_b srcn_b band1_n vcm vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrd1_b srcp_b rd_b1 vss rppd w=0.5u l={lrd/20}
xrd2_b rd_b1 rd_b2 vss rppd w=0.5u l={lrd/20}
xrd3_b rd_b2 rd_b3 vss rppd w=0.5u l={lrd/20}
xrd4_b rd_b3 rd_b4 vss rppd w=0.5u l={lrd/20}
xrd5_b rd_b4 rd_b5 vss rppd w=0.5u l={lrd/20}
xrd6_b rd_b5 rd_b6 vss rppd w=0.5u l={lrd/20}
xrd7_b rd_b6 rd_b7 vss rppd w=0.5u l={lrd/20}
xrd8_b rd_b7 rd_b8 vss rppd w=0.5u l={lrd/20}
xrd9_b rd_b8 rd_b9 vss rppd w=0.5u l={lrd/20}
xrd10_b rd_b9 rd_b10 vss rppd w=0.5u l={lrd/20}
xrd11_b rd_b10 rd_b11 vss rppd w=0.5u l={lrd/20}
xrd12_b rd_b11 rd_b12 vss rppd w=0.5u l={lrd/20}
xrd13_b rd_b12 rd_b13 vss rppd w=0.5u l={lrd/20}
xrd14_b rd_b13 rd_b14 vss rppd w=0.5u l={lrd/20}
xrd15_b rd_b14 rd_b15 vss rppd w=0.5u l={lrd/20}
xrd16_b rd_b15 rd_b16 vss rppd w=0.5u l={lrd/20}
xrd17_b rd_b16 rd_b17 vss rppd w=0.5u l={lrd/20}
xrd18_b rd_b17 rd_b18 vss rppd w=0.5u l={lrd/20}
xrd19_b rd_b18 rd_b19 vss rppd w=0.5u l={lrd/20}
xrd20_b rd_b19 srcn_b vss rppd w=0.5u l={lrd/20}
* second chain of section b
xrd1_bb srcp_b rd_bb1 vss rppd w=0.5u l={lrd/20}
xrd2_bb rd_bb1 rd_bb2 vss rppd w=0.5u l={lrd/20}
xrd3_bb rd_bb2 rd_bb3 vss rppd w=0.5u l={lrd/20}
xrd4_bb rd_bb3 rd_bb4 vss rppd w=0.5u l={lrd/20}
xrd5_bb rd_bb4 rd_bb5 vss rppd w=0.5u l={lrd/20}
xrd6_bb rd_bb5 rd_bb6 vss rppd w=0.5u l={lrd/20}
xrd7_bb rd_bb6 rd_bb7 vss rppd w=0.5u l={lrd/20}
xrd8_bb rd_bb7 rd_bb8 vss rppd w=0.5u l={lrd/20}
xrd9_bb rd_bb8 rd_bb9 vss rppd w=0.5u l={lrd/20}
xrd10_bb rd_bb9 rd_bb10 vss rppd w=0.5u l={lrd/20}
xrd11_bb rd_bb10 rd_bb11 vss rppd w=0.5u l={lrd/20}
xrd12_bb rd_bb11 rd_bb12 vss rppd w=0.5u l={lrd/20}
xrd13_bb rd_bb12 rd_bb13 vss rppd w=0.5u l={lrd/20}
xrd14_bb rd_bb13 rd_bb14 vss rppd w=0.5u l={lrd/20}
xrd15_bb rd_bb14 rd_bb15 vss rppd w=0.5u l={lrd/20}
xrd16_bb rd_bb15 rd_bb16 vss rppd w=0.5u l={lrd/20}
xrd17_bb rd_bb16 rd_bb17 vss rppd w=0.5u l={lrd/20}
xrd18_bb rd_bb17 rd_bb18 vss rppd w=0.5u l={lrd/20}
xrd19_bb rd_bb18 rd_bb19 vss rppd w=0.5u l={lrd/20}
xrd20_bb rd_bb19 srcn_b vss rppd w=0.5u l={lrd/20}
xcascp_b outp vcas dropp_b vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xloadp_b dropp_b load_b vss vss sg13_lv_nmos w=4u l=20u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcascn_b outn vcas dropn_b vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xloadn_b dropn_b load_b vss vss sg13_lv_nmos w=4u l=20u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadon_b load_b band1 cmc vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloadoff_b load_b band1_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads, about 0.1 fF per um of route
* plain capacitors, because they stand for routing and not for a device
cw_srcp srcp vss 5f ; ends of the folded r_d
cw_srcn srcn vss 5f
cw_dropp dropp vss 2f
cw_dropn dropn vss 2f
cw_vcas vcas vss 3f
cw_dropref dropref vss 1f
cw_srcp_a srcp_a vss 5f
cw_srcn_a srcn_a vss 5f
cw_srcp_b srcp_b vss 8f
cw_srcn_b srcn_b vss 8f
cw_tail_a tail_a vss 3f
cw_tail_b tail_b vss 3f
cw_load_a load_a vss 3f
cw_load_b load_b vss 3f
cw_wellp_a wellp_a vss 1f
cw_welln_a welln_a vss 1f
cw_wellp_b wellp_b vss 1f
cw_welln_b welln_b vss 1f
cw_dropp_a dropp_a vss 2f
cw_dropn_a dropn_a vss 2f
cw_dropp_b dropp_b vss 2f
cw_dropn_b dropn_b vss 2f
.ends
