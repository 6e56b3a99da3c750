bias block start-up from a supply ramp

.param tramp=1u
.param tsettle=500u
.param tlong=10m
.param tlow={tramp+tlong+10u}
.param thigh={tlow+300u}
.param tback={thigh+300u}
.param toff={tback+100u}
.param tstop={toff+1m}

* supplies and en, stepped to 1.08 V and 1.32 V once settled, then back
vsup vdd 0 pwl(0 0 {tramp} {vdd} {tlow} {vdd} {tlow+1u} 1.08 {thigh} 1.08 {thigh+1u} 1.32 {tback} 1.32 {tback+1u} {vdd})
vload vddl 0 pwl(0 0 {tramp} {vdd} {tlow} {vdd} {tlow+1u} 1.08 {thigh} 1.08 {thigh+1u} 1.32 {tback} 1.32 {tback+1u} {vdd})
ven en 0 pwl(0 0 {tramp} {vdd} {tlow} {vdd} {tlow+1u} 1.08 {thigh} 1.08 {thigh+1u} 1.32 {tback} 1.32 {tback+1u} {vdd} {toff} {vdd} {toff+10u} 0)

xdut en vcm iref g_in c_in vdd 0 bias

* consumer diodes
viref iref_l iref 0
vgin g_in_l g_in 0
vcin c_in_l c_in 0
xliref iref_l iref_l vddl vddl sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlgin g_in_l g_in_l vddl vddl sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlcin c_in_l c_in_l vddl vddl sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* vcm load, gates of the sensing pairs
xlvcm vddl vcm vddl vddl sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.options method=gear reltol=1e-4
.tran 0.1u {tstop}

.meas tran iref_start find i(viref) at={tramp+tsettle}
.meas tran iref_settled find i(viref) at={tramp+tlong}
.meas tran g_in_settled find i(vgin) at={tramp+tlong}
.meas tran c_in_settled find i(vcin) at={tramp+tlong}
.meas tran vcm_v find v(vcm) at={tramp+tlong}
.meas tran vcm_low find v(vcm) at={thigh}
.meas tran vcm_high find v(vcm) at={tback}
.meas tran idd_on find i(vsup) at={tramp+tlong}
.meas tran idd_off find i(vsup) at={tstop}
.meas tran iload_off find i(vload) at={tstop}

.meas tran bias_ratio param='iref_start/iref_settled'
.meas tran i_b_na param='iref_settled*1e9'
.meas tran g_in_na param='g_in_settled*1e9'
.meas tran c_in_na param='c_in_settled*1e9'
.meas tran vcm_shift_mv param='(vcm_high-vcm_low)*1e3'
.meas tran idd_ua param='-idd_on*1e6'
.meas tran idd_off_na param='-(idd_off+iload_off)*1e9'

.end
