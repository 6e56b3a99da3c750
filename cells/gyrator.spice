* gyrator
.subckt gyrator in_p in_n mid_p mid_n smid_p smid_n sin_p sin_n vcm ib_fwd ib_back cb_fwd cb_back
+ band0 band0_n band1 band1_n vdd vss

* forward, in to mid
xgm_fwd in_p in_n mid_p mid_n cmc_fwd ib_fwd vcm band0 band0_n band1 band1_n vdd vss gm lrd=550u
xcm_fwd smid_p smid_n vcm cmc_fwd cb_fwd band0 band0_n band1 band1_n vdd vss cmfb

* backward, mid to in with the polarity crossed
xgm_back mid_n mid_p in_p in_n cmc_back ib_back vcm band0 band0_n band1 band1_n vdd vss gm lrd=550u
xcm_back sin_p sin_n vcm cmc_back cb_back band0 band0_n band1 band1_n vdd vss cmfb

* the sense inputs are pins, joined to mid and in one level up, so a bench can open either loop outside the core

* half of c_mid in 29.22 um units, the largest square that holds 8.96 pF in seven
* two groups with swapped plates, so each side sees one bottom plate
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

* one unit per side to vss, this core's share of the common-mode pole at mid
xcgnd_p mid_p vss cap_cmim w=29.22u l=29.22u
xcgnd_n mid_n vss cap_cmim w=29.22u l=29.22u
.ends gyrator
