* cmfb
.subckt cmfb outp outn vcm cmc ibias vdd vss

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
xdiode cmc cmc vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sized as the gm loads, which mirror it 1:1
* estimated wire loads, about 0.1 fF per um of route
cw_sensep sensep vss 2f
cw_refp refp vss 2f
cw_sensen sensen vss 2f
cw_refn refn vss 2f
.ends
