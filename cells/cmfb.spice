* cmfb
.subckt cmfb outp outn vcm cmc ibias band0 band0_n band1 band1_n vdd vss

* bias mirror, unit of ibias / 4
xbias1 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias2 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias3 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias4 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense tails
xtailsp sensep ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtailrp refp ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtailsn sensen ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtailrn refn ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fixed share of the cmc diode current
* half of the diode current bypasses the sense pairs, which halves the loop gain without a large resistor
xfixed1 cmc ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfixed2 cmc ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense pair on outp
xsensep vss outp sensep sensep sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp cmc vcm refp refp sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the degeneration is a triode pmos, because a few megohm of rppd would take millimetres
xdegp sensep vss refp vdd sg13_lv_pmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sense pair on outn
xsensen vss outn sensen sensen sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefn cmc vcm refn refn sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdegn sensen vss refn vdd sg13_lv_pmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cmc diode
* cascoded from a replica of the gm's cascode bias, so that its drain sits at the gm load drains and not at cmc
xdiode dd cmc vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sized as the gm loads, which mirror it 1:1
xdcas cmc vcasd dd vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; wide, as it runs in triode where cmc lies below the load drains (fast_hot, low codes)

* cascode replica, at a quarter of the gm's current
xtailrep vcasd ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcasrep vcasd vcasd droprep vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 60 um in series against four times the gm's 13 um: dd sits about 10 mV over the load drains, which offsets the tails' and fixed legs' error
xloadrep1 droprep vcasd rep1 vss sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadrep2 rep1 vcasd rep2 vss sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadrep3 rep2 vcasd vss vss sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* band sections
* each adds a diode leg as wide as its gm section's loads and a fixed leg carrying their whole current, while
* the sense pairs stay, so loop gain, crossover and the cmc pole are those of band code 0. scaling only the band-0
* fixed share by band code + 1 would leave the loads short of the tails' current.
* the pass and shunt at each diode gate are of minimum length, where the halo keeps their off leakage and their
* gate tunnelling into cmc lowest
xfixon_a fixed_a band0_n ibias vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixoff_a fixed_a band0 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixed_a cmc fixed_a vdd vdd sg13_lv_pmos w=4u l=20u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; four units, one ibias
xdiodeon_a diode_a band0 cmc vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdiodeoff_a diode_a band0_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdiode_a dd_a diode_a vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcas_a cmc vcasd dd_a vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xfixon_b fixed_b band1_n ibias vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixoff_b fixed_b band1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixed_b cmc fixed_b vdd vdd sg13_lv_pmos w=8u l=20u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; eight units, two ibias
xdiodeon_b diode_b band1 cmc vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdiodeoff_b diode_b band1_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdiode_b dd_b diode_b vss vss sg13_lv_nmos w=4u l=20u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdcas_b cmc vcasd dd_b vss sg13_lv_nmos w=32u l=1u ng=2 as=10.88p ad=10.88p ps=65.36u pd=65.36u
* estimated wire loads, about 0.1 fF per um of route
cw_sensep sensep vss 2f
cw_refp refp vss 2f
cw_sensen sensen vss 2f
cw_refn refn vss 2f
cw_fixed_a fixed_a vss 2f
cw_fixed_b fixed_b vss 2f
cw_diode_a diode_a vss 1f
cw_diode_b diode_b vss 1f
cw_dd dd vss 1f
cw_dd_a dd_a vss 2f
cw_dd_b dd_b vss 2f
cw_vcasd vcasd vss 3f ; to the three cascodes
cw_droprep droprep vss 1f
.ends
