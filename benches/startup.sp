patgyr bias start-up from a supply ramp
.include cells/ladder_caps.spice
.include cells/patgyr.spice
.param tramp=1u band=0

* the bias settles within 0.1% about 60 us after a fast ramp at slow_cold, and within a few us of the
* end of a slow one, so the current is averaged from 150 us to 200 us after the ramp
.csparam settled={tramp+150u}
.csparam stop={tramp+200u}

* band pins tied high rise with the supply
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
vband0 band0 0 dc {vdd*(band-2*floor(band/2))} pwl(0 0 {tramp} {vdd*(band-2*floor(band/2))})
vband1 band1 0 dc {vdd*floor(band/2)} pwl(0 0 {tramp} {vdd*floor(band/2)})
xdut vdd vss inp inn outp outn vcm vdd vss vss vss vss vdd band0 band1 patgyr

ecm cm 0 vcm 0 1
rsp cm inp 5k
rsn cm inn 5k
clp outp 0 2p
cln outn 0 2p

.control
op
let idle = i(vdd)
let idle_ua = -idle * 1e6
print idle_ua

* much of the filter floats on leakage until the bias starts, and the default solver stops there
* (timestep too small), so gear and tight abstol and chgtol are set. they are set after the .op,
* because under them the .op at band code 3 falls back to a transient at slow_cold
option method=gear abstol=1e-14 chgtol=1e-16

* start-up current left in the core once it has started, over the unit diode's current
save vdd#branch @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]
tran 1u $&stop 0 20u uic
meas tran ramped avg i(vdd) from=$&settled to=$&stop
meas tran kick_left avg @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids] from=$&settled to=$&stop
meas tran unit avg @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] from=$&settled to=$&stop
let bias_ratio = ramped / op1.idle
let kick_residual_pct = 100 * kick_left / unit
print bias_ratio
print kick_residual_pct
.endc
.end
