* cmfb
.subckt cmfb outp outn vcm cmc ibias vdd vss

* bias mirror, unit of ibias / 4
xbias1 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; takes ibias from the provider
xbias2 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; takes ibias from the provider
xbias3 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; takes ibias from the provider
xbias4 ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; takes ibias from the provider

* sense tails
xtailsp sensep ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail of the outp sense device
xtailrp refp ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail of its vcm device
xtailsn sensen ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail of the outn sense device
xtailrn refn ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail of its vcm device

* fixed share of the cmc diode current
* half of the diode current bypasses the sense pairs, which halves the loop gain without a large resistor
xfixed1 cmc ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fixed diode current
xfixed2 cmc ibias vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fixed diode current

* sense pair on outp
xsensep vss outp sensep sensep sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; senses outp
xrefp cmc vcm refp refp sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vcm side, feeds the cmc diode
* the degeneration is a triode pmos, because a few megohm of rppd would take millimetres
xdegp sensep vss refp vdd sg13_lv_pmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; degeneration for linear range

* sense pair on outn
xsensen vss outn sensen sensen sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; senses outn
xrefn cmc vcm refn refn sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vcm side, feeds the cmc diode
xdegn sensen vss refn vdd sg13_lv_pmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; degeneration for linear range

* cmc diode
xdiode cmc cmc vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sized as the gm loads, so they mirror it 1:1
* estimated wire loads, about 0.1 fF per um of route
cw_sensep sensep vss 2f
cw_refp refp vss 2f
cw_sensen sensen vss 2f
cw_refn refn vss 2f
.ends
