patgyr bias start-up from en with the supply already up
.include cells/ladder_caps.spice
.include cells/patgyr.spice

* en rises 1 ms after the supply, so the core leaves its held-off state on the kick alone
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
ven en_drive 0 dc {vdd} pwl(0 0 1m 0 1.01m {vdd})
ren en_drive en 1k
xdut vdd vss inp inn outp outn vcm en vss vss vss vss vdd vss vss patgyr

ecm cm 0 vcm 0 1
rsp cm inp 5k
rsn cm inn 5k
clp outp 0 2p
cln outn 0 2p

* much of the filter floats on leakage until the bias starts, and the default solver stops there
* (timestep too small), so gear, tight abstol and chgtol and a 10 TOhm shunt on every node are set.
* the step is capped at 1 us, because at slow_cold the en edge otherwise stops the solver as the core turns on
.options method=gear abstol=1e-14 chgtol=1e-16 rshunt=1e13

.control
op
let idle = i(vdd)
let idle_ua = -idle * 1e6
print idle_ua
save vdd#branch @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]
tran 1u 5m 0 1u uic
meas tran held avg i(vdd) from=0.9m to=1m
meas tran enabled avg i(vdd) from=4.5m to=5m
meas tran kick_left avg @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids] from=4.5m to=5m
meas tran unit avg @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] from=4.5m to=5m
let kick_residual_pct = 100 * kick_left / unit
let held_ua = -held * 1e6
let bias_ratio = enabled / op1.idle

* time after en spent below 95% of the operating current; a bias that never starts reads 4000 us
let target = 0.95 * op1.idle
let waiting = i(vdd) gt target
meas tran waited integ waiting from=1m to=5m
let t_on_us = waited * 1e6
print held_ua
print bias_ratio
print t_on_us
print kick_residual_pct
.endc
.end
