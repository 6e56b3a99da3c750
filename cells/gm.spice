* gm
* the defaults are the sizes of the drawn core, and gin at 2 i_b sets lengths of its own
.subckt gm inp inn outp outn cmc ibias vdd vss lrd=875u lpair=4u ltail=14u lref=13u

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
* estimated wire loads, about 0.1 fF per um of route
* plain capacitors, because they stand for routing and not for a device
cw_srcp srcp vss 5f ; ends of the folded r_d
cw_srcn srcn vss 5f
cw_dropp dropp vss 2f
cw_dropn dropn vss 2f
cw_vcas vcas vss 3f
cw_dropref dropref vss 1f
.ends
