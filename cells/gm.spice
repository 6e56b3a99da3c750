* gm
.subckt gm inp inn outp outn cmc ibias vdd vss lrd=875u

* bias mirror
xbias ibias ibias vdd vdd sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes ibias from the provider
xtailp srcp ibias vdd vdd sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail, long for low noise
xtailn srcn ibias vdd vdd sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail, long for low noise

* input pair
* bulks tie to their own sources so that gmb does not scale R_D
xpairp outp inn srcp srcp sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; weak inversion, long for output resistance
xpairn outn inp srcn srcn sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; weak inversion, long for output resistance
xrd srcp srcn vss rppd w=0.5u l={lrd} ; degeneration R_D, sets Gm

* cascoded loads
xcascp outp vcas dropp vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode for output resistance
xloadp dropp cmc vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; load, low gm for noise, mirrors cmc
xcascn outn vcas dropn vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode for output resistance
xloadn dropn cmc vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; load, low gm for noise, mirrors cmc

* cascode gate
* a narrower replica under the cascode copy puts the load drains near 0.2 v, where the long loads saturate
xtailc vcas ibias vdd vdd sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; feeds the cascode bias leg
xcascref vcas vcas dropref vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of the cascodes
xloadref dropref vcas vss vss sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sets the load drain voltage
* estimated wire loads, about 0.1 fF per um of route
* plain capacitors, because they stand for routing and not for a device
cw_srcp srcp vss 5f ; ends of the folded r_d
cw_srcn srcn vss 5f ; ends of the folded r_d
cw_dropp dropp vss 2f
cw_dropn dropn vss 2f
cw_vcas vcas vss 3f ; cascode gate line
cw_dropref dropref vss 1f
.ends
