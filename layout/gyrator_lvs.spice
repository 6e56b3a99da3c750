* gyrator core for lvs, typed out by layout/gyrator_lvs.py from cells/gyrator.spice, gm.spice and cmfb.spice
.subckt gyrator_gm inp inn outp outn cmc ibias vdd vss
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
.ends gyrator_gm

.subckt gyrator_cmfb outp outn vcm cmc ibias vdd vss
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
xdiode cmc cmc vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends gyrator_cmfb

.subckt gyrator in_p in_n mid_p mid_n smid_p smid_n sin_p sin_n vcm ib_fwd ib_back cb_fwd cb_back vdd vss
xgm_fwd in_p in_n mid_p mid_n cmc_fwd ib_fwd vdd vss gyrator_gm
xcm_fwd smid_p smid_n vcm cmc_fwd cb_fwd vdd vss gyrator_cmfb
xgm_back mid_n mid_p in_p in_n cmc_back ib_back vdd vss gyrator_gm
xcm_back sin_p sin_n vcm cmc_back cb_back vdd vss gyrator_cmfb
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
