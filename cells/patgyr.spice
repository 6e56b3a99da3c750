* patgyr
.subckt patgyr vdd vss inp inn outp outn vcm en trim0 trim1 trim2 trim3 trim4 band0 band1

* reference and trim
xbias en vcm iref g_in c_in vdd vss bias
xtrim trim0 trim1 trim2 trim3 trim4 iref g_src g_load g_a1 g_a2 g_b1 g_b2
+ c_src c_load c_a1 c_a2 c_b1 c_b2 band0 band1 band0_n band1_n vdd vss trim

* input conversion, untrimmed
xgm_in inp inn n1p n1n cmc_in g_in vcm band0 band0_n band1 band1_n vdd vss gm lrd=2219u lpair=8u ltail=10u ; at 2 i_b: short tails for headroom, long pair for g_out; the replica as in every gm, whose load drains the cmfb's diode copies
xcm_in n1p n1n vcm cmc_in c_in band0 band0_n band1 band1_n vdd vss cmfb

* source termination
xgm_src n1n n1p n1p n1n cmc_src g_src vcm band0 band0_n band1 band1_n vdd vss gm lrd=875u
xcm_src n1p n1n vcm cmc_src c_src band0 band0_n band1 band1_n vdd vss cmfb

* simulated inductor: in to mid, then mid to out with one port crossed
xgyr_a n1p n1n n2p n2n n2p n2n n1p n1n vcm g_a2 g_a1 c_a2 c_a1 band0 band0_n band1 band1_n vdd vss gyrator
xgyr_b outn outp n2p n2n n2p n2n outn outp vcm g_b2 g_b1 c_b2 c_b1 band0 band0_n band1 band1_n vdd vss gyrator

* load termination
xgm_load outn outp outp outn cmc_load g_load vcm band0 band0_n band1 band1_n vdd vss gm lrd=875u
xcm_load outp outn vcm cmc_load c_load band0 band0_n band1 band1_n vdd vss cmfb

* ladder capacitors and the common-mode pole of in and out, in mim units
xcaps n1p n1n outp outn vss ladder_caps

* estimated wire loads, about 0.1 fF per um of route between the blocks
cw_n1p n1p vss 40f ; ladder nodes run around the mim field
cw_n1n n1n vss 40f
cw_n2p n2p vss 40f
cw_n2n n2n vss 40f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_vcm vcm vss 50f ; reaches all seven cmfb
cw_iref iref vss 20f
cw_g_in g_in vss 30f ; bias lines to each transconductor
cw_c_in c_in vss 30f
cw_g_src g_src vss 30f
cw_g_load g_load vss 30f
cw_g_a1 g_a1 vss 30f
cw_g_a2 g_a2 vss 30f
cw_g_b1 g_b1 vss 30f
cw_g_b2 g_b2 vss 30f
cw_c_src c_src vss 30f
cw_c_load c_load vss 30f
cw_c_a1 c_a1 vss 30f
cw_c_a2 c_a2 vss 30f
cw_c_b1 c_b1 vss 30f
cw_c_b2 c_b2 vss 30f
cw_band0 band0 vss 60f ; band lines run to every gm and cmfb
cw_band0_n band0_n vss 60f
cw_band1 band1 vss 60f
cw_band1_n band1_n vss 60f
cw_cmc_in cmc_in vss 3f
cw_cmc_src cmc_src vss 3f
cw_cmc_load cmc_load vss 3f
.ends patgyr
