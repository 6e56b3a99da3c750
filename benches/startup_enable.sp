patgyr bias start-up from en with the supply already up
.include cells/ladder_caps.spice
.include cells/patgyr.spice
.param band=0

* en rises 1 ms after the supply, so the core leaves its held-off state on the kick alone.
* the 10 us edge is written in 0.5 us pieces, whose breakpoints hold the time step fine across it while the
* rest of the run takes up to 20 us: with coarser steps on the edge the solver stops at slow_cold (timestep
* too small on en_n)
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
ven en_drive 0 dc {vdd} pwl(0 0 1m 0
+ 1000.5u {vdd*1/20} 1001u {vdd*2/20} 1001.5u {vdd*3/20} 1002u {vdd*4/20} 1002.5u {vdd*5/20}
+ 1003u {vdd*6/20} 1003.5u {vdd*7/20} 1004u {vdd*8/20} 1004.5u {vdd*9/20} 1005u {vdd*10/20}
+ 1005.5u {vdd*11/20} 1006u {vdd*12/20} 1006.5u {vdd*13/20} 1007u {vdd*14/20} 1007.5u {vdd*15/20}
+ 1008u {vdd*16/20} 1008.5u {vdd*17/20} 1009u {vdd*18/20} 1009.5u {vdd*19/20} 1010u {vdd*20/20})
ren en_drive en 1k
vband0 band0 0 dc {vdd*(band-2*floor(band/2))} pwl(0 0 1u {vdd*(band-2*floor(band/2))})
vband1 band1 0 dc {vdd*floor(band/2)} pwl(0 0 1u {vdd*floor(band/2)})
xdut vdd vss inp inn outp outn vcm en vss vss vss vss vdd band0 band1 patgyr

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

* the bias settles within 0.1% about 65 us after en at slow_cold, so the current is averaged from
* 150 us to 200 us after en
save vdd#branch @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]
tran 1u 1.2m 0 20u uic
meas tran held avg i(vdd) from=0.9m to=1m
meas tran enabled avg i(vdd) from=1.15m to=1.2m
meas tran kick_left avg @n.xdut.xbias.xmsu.nsg13_lv_pmos[ids] from=1.15m to=1.2m
meas tran unit avg @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] from=1.15m to=1.2m
let kick_residual_pct = 100 * kick_left / unit
let held_ua = -held * 1e6
let bias_ratio = enabled / op1.idle

* time after en spent below 95% of the operating current; a bias that never starts reads 200 us
let target = 0.95 * op1.idle
let waiting = i(vdd) gt target
meas tran waited integ waiting from=1m to=1.2m
let t_on_us = waited * 1e6
print held_ua
print bias_ratio
print t_on_us
print kick_residual_pct
.endc
.end
