patgyr bias start-up from a supply ramp
.include cells/ladder_caps.spice
.include cells/patgyr.spice
.param tramp=1u

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
xdut vdd vss inp inn outp outn vcm vdd vss vss vss vss vdd vss vss patgyr

ecm cm 0 vcm 0 1
rsp cm inp 5k
rsn cm inn 5k
clp outp 0 2p
cln outn 0 2p

* much of the filter floats on leakage until the bias starts, and the default solver stops there
* (timestep too small), so gear, tight abstol and chgtol and a 10 TOhm shunt on every node are set
.options method=gear abstol=1e-14 chgtol=1e-16 rshunt=1e13

.control
op
let idle = i(vdd)
let idle_ua = -idle * 1e6
print idle_ua

* start-up current left in the core once it has started, over the unit diode's current
save vdd#branch @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]
tran 1u 4m 0 5u uic
meas tran ramped avg i(vdd) from=3.5m to=4m
meas tran kick_left avg @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids] from=3.5m to=4m
meas tran unit avg @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] from=3.5m to=4m
let bias_ratio = ramped / op1.idle
let kick_residual_pct = 100 * kick_left / unit
print bias_ratio
print kick_residual_pct
.endc
.end
