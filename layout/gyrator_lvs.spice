* gyrator core for lvs, typed out by layout/gyrator_lvs.py from cells/gyrator.spice, gm.spice and cmfb.spice
.subckt gyrator_gm inp inn outp outn cmc ibias vcm band0 band0_n band1 band1_n vdd vss
xbias ibias ibias vdd vdd sg13_lv_pmos w=3u l=14u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtailp srcp ibias vdd vdd sg13_lv_pmos w=3u l=14u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtailn srcn ibias vdd vdd sg13_lv_pmos w=3u l=14u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpairp outp inn srcp srcp sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpairn outn inp srcn srcn sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrd1 srcp rd1 vss rppd w=0.5u l=27.5u
xrd2 rd1 rd2 vss rppd w=0.5u l=27.5u
xrd3 rd2 rd3 vss rppd w=0.5u l=27.5u
xrd4 rd3 rd4 vss rppd w=0.5u l=27.5u
xrd5 rd4 rd5 vss rppd w=0.5u l=27.5u
xrd6 rd5 rd6 vss rppd w=0.5u l=27.5u
xrd7 rd6 rd7 vss rppd w=0.5u l=27.5u
xrd8 rd7 rd8 vss rppd w=0.5u l=27.5u
xrd9 rd8 rd9 vss rppd w=0.5u l=27.5u
xrd10 rd9 rd10 vss rppd w=0.5u l=27.5u
xrd11 rd10 rd11 vss rppd w=0.5u l=27.5u
xrd12 rd11 rd12 vss rppd w=0.5u l=27.5u
xrd13 rd12 rd13 vss rppd w=0.5u l=27.5u
xrd14 rd13 rd14 vss rppd w=0.5u l=27.5u
xrd15 rd14 rd15 vss rppd w=0.5u l=27.5u
xrd16 rd15 rd16 vss rppd w=0.5u l=27.5u
xrd17 rd16 rd17 vss rppd w=0.5u l=27.5u
xrd18 rd17 rd18 vss rppd w=0.5u l=27.5u
xrd19 rd18 rd19 vss rppd w=0.5u l=27.5u
xrd20 rd19 srcn vss rppd w=0.5u l=27.5u
xcascp outp vcas dropp vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadp dropp cmc vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcascn outn vcas dropn vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadn dropn cmc vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtailc vcas ibias vdd vdd sg13_lv_pmos w=3u l=14u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcascref vcas vcas dropref vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadref dropref vcas vss vss sg13_lv_nmos w=0.5u l=13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtailon_a tail_a band0_n ibias vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtailoff_a tail_a band0 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtailp_a srcp_a tail_a vdd vdd sg13_lv_pmos w=3u l=14u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtailn_a srcn_a tail_a vdd vdd sg13_lv_pmos w=3u l=14u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpairp_a outp inn srcp_a wellp_a sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpairn_a outn inp srcn_a welln_a sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xwellp_a wellp_a band0_n srcp_a vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xliftp_a wellp_a band0 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwelln_a welln_a band0_n srcn_a vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xliftn_a welln_a band0 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdp_a srcp_a band0_n vcm vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdn_a srcn_a band0_n vcm vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrd1_a srcp_a rd_a1 vss rppd w=0.5u l=27.5u
xrd2_a rd_a1 rd_a2 vss rppd w=0.5u l=27.5u
xrd3_a rd_a2 rd_a3 vss rppd w=0.5u l=27.5u
xrd4_a rd_a3 rd_a4 vss rppd w=0.5u l=27.5u
xrd5_a rd_a4 rd_a5 vss rppd w=0.5u l=27.5u
xrd6_a rd_a5 rd_a6 vss rppd w=0.5u l=27.5u
xrd7_a rd_a6 rd_a7 vss rppd w=0.5u l=27.5u
xrd8_a rd_a7 rd_a8 vss rppd w=0.5u l=27.5u
xrd9_a rd_a8 rd_a9 vss rppd w=0.5u l=27.5u
xrd10_a rd_a9 rd_a10 vss rppd w=0.5u l=27.5u
xrd11_a rd_a10 rd_a11 vss rppd w=0.5u l=27.5u
xrd12_a rd_a11 rd_a12 vss rppd w=0.5u l=27.5u
xrd13_a rd_a12 rd_a13 vss rppd w=0.5u l=27.5u
xrd14_a rd_a13 rd_a14 vss rppd w=0.5u l=27.5u
xrd15_a rd_a14 rd_a15 vss rppd w=0.5u l=27.5u
xrd16_a rd_a15 rd_a16 vss rppd w=0.5u l=27.5u
xrd17_a rd_a16 rd_a17 vss rppd w=0.5u l=27.5u
xrd18_a rd_a17 rd_a18 vss rppd w=0.5u l=27.5u
xrd19_a rd_a18 rd_a19 vss rppd w=0.5u l=27.5u
xrd20_a rd_a19 srcn_a vss rppd w=0.5u l=27.5u
xcascp_a outp vcas dropp_a vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadp_a dropp_a load_a vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcascn_a outn vcas dropn_a vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadn_a dropn_a load_a vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadon_a load_a band0 cmc vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloadoff_a load_a band0_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtailon_b tail_b band1_n ibias vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtailoff_b tail_b band1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtailp_b srcp_b tail_b vdd vdd sg13_lv_pmos w=6u l=14u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xtailn_b srcn_b tail_b vdd vdd sg13_lv_pmos w=6u l=14u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpairp_b outp inn srcp_b wellp_b sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xpairn_b outn inp srcn_b welln_b sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xwellp_b wellp_b band1_n srcp_b vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xliftp_b wellp_b band1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwelln_b welln_b band1_n srcn_b vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xliftn_b welln_b band1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdp_b srcp_b band1_n vcm vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdn_b srcn_b band1_n vcm vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrd1_b srcp_b rd_b1 vss rppd w=0.5u l=27.5u
xrd2_b rd_b1 rd_b2 vss rppd w=0.5u l=27.5u
xrd3_b rd_b2 rd_b3 vss rppd w=0.5u l=27.5u
xrd4_b rd_b3 rd_b4 vss rppd w=0.5u l=27.5u
xrd5_b rd_b4 rd_b5 vss rppd w=0.5u l=27.5u
xrd6_b rd_b5 rd_b6 vss rppd w=0.5u l=27.5u
xrd7_b rd_b6 rd_b7 vss rppd w=0.5u l=27.5u
xrd8_b rd_b7 rd_b8 vss rppd w=0.5u l=27.5u
xrd9_b rd_b8 rd_b9 vss rppd w=0.5u l=27.5u
xrd10_b rd_b9 rd_b10 vss rppd w=0.5u l=27.5u
xrd11_b rd_b10 rd_b11 vss rppd w=0.5u l=27.5u
xrd12_b rd_b11 rd_b12 vss rppd w=0.5u l=27.5u
xrd13_b rd_b12 rd_b13 vss rppd w=0.5u l=27.5u
xrd14_b rd_b13 rd_b14 vss rppd w=0.5u l=27.5u
xrd15_b rd_b14 rd_b15 vss rppd w=0.5u l=27.5u
xrd16_b rd_b15 rd_b16 vss rppd w=0.5u l=27.5u
xrd17_b rd_b16 rd_b17 vss rppd w=0.5u l=27.5u
xrd18_b rd_b17 rd_b18 vss rppd w=0.5u l=27.5u
xrd19_b rd_b18 rd_b19 vss rppd w=0.5u l=27.5u
xrd20_b rd_b19 srcn_b vss rppd w=0.5u l=27.5u
xrd1_bb srcp_b rd_bb1 vss rppd w=0.5u l=27.5u
xrd2_bb rd_bb1 rd_bb2 vss rppd w=0.5u l=27.5u
xrd3_bb rd_bb2 rd_bb3 vss rppd w=0.5u l=27.5u
xrd4_bb rd_bb3 rd_bb4 vss rppd w=0.5u l=27.5u
xrd5_bb rd_bb4 rd_bb5 vss rppd w=0.5u l=27.5u
xrd6_bb rd_bb5 rd_bb6 vss rppd w=0.5u l=27.5u
xrd7_bb rd_bb6 rd_bb7 vss rppd w=0.5u l=27.5u
xrd8_bb rd_bb7 rd_bb8 vss rppd w=0.5u l=27.5u
xrd9_bb rd_bb8 rd_bb9 vss rppd w=0.5u l=27.5u
xrd10_bb rd_bb9 rd_bb10 vss rppd w=0.5u l=27.5u
xrd11_bb rd_bb10 rd_bb11 vss rppd w=0.5u l=27.5u
xrd12_bb rd_bb11 rd_bb12 vss rppd w=0.5u l=27.5u
xrd13_bb rd_bb12 rd_bb13 vss rppd w=0.5u l=27.5u
xrd14_bb rd_bb13 rd_bb14 vss rppd w=0.5u l=27.5u
xrd15_bb rd_bb14 rd_bb15 vss rppd w=0.5u l=27.5u
xrd16_bb rd_bb15 rd_bb16 vss rppd w=0.5u l=27.5u
xrd17_bb rd_bb16 rd_bb17 vss rppd w=0.5u l=27.5u
xrd18_bb rd_bb17 rd_bb18 vss rppd w=0.5u l=27.5u
xrd19_bb rd_bb18 rd_bb19 vss rppd w=0.5u l=27.5u
xrd20_bb rd_bb19 srcn_b vss rppd w=0.5u l=27.5u
xcascp_b outp vcas dropp_b vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xloadp_b dropp_b load_b vss vss sg13_lv_nmos w=4u l=20u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcascn_b outn vcas dropn_b vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xloadn_b dropn_b load_b vss vss sg13_lv_nmos w=4u l=20u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadon_b load_b band1 cmc vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloadoff_b load_b band1_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends gyrator_gm

.subckt gyrator_cmfb outp outn vcm cmc ibias band0 band0_n band1 band1_n vdd vss
xbias1 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias2 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias3 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias4 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtailsp sensep ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtailrp refp ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtailsn sensen ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtailrn refn ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfixed1 cmc ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfixed2 cmc ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsensep vss outp sensep sensep sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp cmc vcm refp refp sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdegp sensep vss refp vdd sg13_lv_pmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsensen vss outn sensen sensen sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefn cmc vcm refn refn sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdegn sensen vss refn vdd sg13_lv_pmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdiode dd cmc vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcas cmc vcasd dd vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtailrep vcasd ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcasrep vcasd vcasd droprep vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadrep1 droprep vcasd rep1 vss sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadrep2 rep1 vcasd rep2 vss sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadrep3 rep2 vcasd vss vss sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixon_a fixed_a band0_n ibias vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixoff_a fixed_a band0 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixed_a cmc fixed_a vdd vdd sg13_lv_pmos w=4u l=20u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xdiodeon_a diode_a band0 cmc vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdiodeoff_a diode_a band0_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdiode_a dd_a diode_a vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcas_a cmc vcasd dd_a vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xfixon_b fixed_b band1_n ibias vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixoff_b fixed_b band1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixed_b cmc fixed_b vdd vdd sg13_lv_pmos w=8u l=20u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xdiodeon_b diode_b band1 cmc vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdiodeoff_b diode_b band1_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdiode_b dd_b diode_b vss vss sg13_lv_nmos w=4u l=20u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdcas_b cmc vcasd dd_b vss sg13_lv_nmos w=32u l=1u ng=2 as=10.88p ad=10.88p ps=65.36u pd=65.36u
.ends gyrator_cmfb

.subckt gyrator in_p in_n mid_p mid_n smid_p smid_n sin_p sin_n vcm ib_fwd ib_back cb_fwd cb_back band0 band0_n band1 band1_n vdd vss
xgm_fwd in_p in_n mid_p mid_n cmc_fwd ib_fwd vcm band0 band0_n band1 band1_n vdd vss gyrator_gm
xcm_fwd smid_p smid_n vcm cmc_fwd cb_fwd band0 band0_n band1 band1_n vdd vss gyrator_cmfb
xgm_back mid_n mid_p in_p in_n cmc_back ib_back vcm band0 band0_n band1 band1_n vdd vss gyrator_gm
xcm_back sin_p sin_n vcm cmc_back cb_back band0 band0_n band1 band1_n vdd vss gyrator_cmfb
xcmid_a1 mid_p mid_n cap_cmim w=29.22u l=29.22u
xcmid_a2 mid_p mid_n cap_cmim w=29.22u l=29.22u
xcmid_a3 mid_p mid_n cap_cmim w=29.22u l=29.22u
xcmid_a4 mid_p mid_n cap_cmim w=29.22u l=29.22u
xcmid_a5 mid_p mid_n cap_cmim w=29.22u l=29.22u
xcmid_a6 mid_p mid_n cap_cmim w=29.22u l=29.22u
xcmid_a7 mid_p mid_n cap_cmim w=29.22u l=29.22u
xcmid_b1 mid_n mid_p cap_cmim w=29.22u l=29.22u
xcmid_b2 mid_n mid_p cap_cmim w=29.22u l=29.22u
xcmid_b3 mid_n mid_p cap_cmim w=29.22u l=29.22u
xcmid_b4 mid_n mid_p cap_cmim w=29.22u l=29.22u
xcmid_b5 mid_n mid_p cap_cmim w=29.22u l=29.22u
xcmid_b6 mid_n mid_p cap_cmim w=29.22u l=29.22u
xcmid_b7 mid_n mid_p cap_cmim w=29.22u l=29.22u
xcgnd_p mid_p vss cap_cmim w=29.22u l=29.22u
xcgnd_n mid_n vss cap_cmim w=29.22u l=29.22u
.ends gyrator
