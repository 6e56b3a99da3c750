* gyrator
.subckt gyrator in_p in_n mid_p mid_n cmc_fwd cmc_back vcm ib_fwd ib_back cb_fwd cb_back vdd vss

* forward, in to mid
xgm_fwd in_p in_n mid_p mid_n cmc_fwd ib_fwd vdd vss gm lrd=550u
xcm_fwd mid_p mid_n vcm cmc_fwd cb_fwd vdd vss cmfb

* backward, mid to in with the polarity crossed
xgm_back mid_n mid_p in_p in_n cmc_back ib_back vdd vss gm lrd=550u
xcm_back in_p in_n vcm cmc_back cb_back vdd vss cmfb

* half of c_mid, two halves with swapped plates so each side sees one bottom plate
xcmid_a mid_p mid_n cap_cmim w=77.3u l=77.3u
xcmid_b mid_n mid_p cap_cmim w=77.3u l=77.3u

* half of the 3 pf per side that holds the common-mode pole at mid
xcgnd_p mid_p vss cap_cmim w=31.6u l=31.6u
xcgnd_n mid_n vss cap_cmim w=31.6u l=31.6u
* estimated wire loads, about 0.1 fF per um of route inside the core
cw_in_p in_p vss 10f
cw_in_n in_n vss 10f
cw_mid_p mid_p vss 10f
cw_mid_n mid_n vss 10f
cw_cmc_fwd cmc_fwd vss 3f
cw_cmc_back cmc_back vss 3f
.ends gyrator
