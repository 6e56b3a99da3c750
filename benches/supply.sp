patgyr supply current after start-up, band codes 0 and 3
.include cells/ladder_caps.spice
.include cells/patgyr.spice

.param band=0

* the supply ramps from zero, so the idle state is reached by start-up and not by a dc solution
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*floor(band/2)}
xdut vdd vss inp inn outp outn vcm vdd vss vss vss vss vdd band0 band1 patgyr

ecm cm 0 vcm 0 1
rsp cm inp 5k
rsn cm inn 5k
clp outp 0 2p
cln outn 0 2p

.control
tran 1u 3m 0 5u uic
meas tran idd avg i(vdd) from=2.5m to=3m
let idd_ua = -idd * 1e6
print idd_ua
alterparam band=3
reset
tran 1u 3m 0 5u uic
meas tran idd_band3 avg i(vdd) from=2.5m to=3m
let idd_band3_ua = -idd_band3 * 1e6
print idd_band3_ua
.endc
.end
