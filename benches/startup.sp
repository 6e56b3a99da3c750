patgyr bias start-up from a supply ramp
.include cells/ladder_caps.spice
.include cells/patgyr.spice
.param tramp=1u

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
xdut vdd vss inp inn outp outn vcm vdd vss vss vss vss vdd patgyr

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
tran 1u 4m 0 5u uic
meas tran ramped avg i(vdd) from=3.5m to=4m
let bias_ratio = ramped / op1.idle
print bias_ratio
.endc
.end
