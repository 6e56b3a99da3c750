patgyr supply current with en low
.include cells/ladder_caps.spice
.include cells/patgyr.spice

* the supply ramps from zero with en held low, so nothing but leakage may flow
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
xdut vdd vss inp inn outp outn vcm vss vss vss vss vss vdd vss vss patgyr

ecm cm 0 vcm 0 1
rsp cm inp 5k
rsn cm inn 5k
clp outp 0 2p
cln outn 0 2p

.control
save vdd#branch vcm outp outn
tran 1u 3m 0 5u uic
meas tran idd avg i(vdd) from=2.5m to=3m
meas tran vcm_off avg v(vcm) from=2.5m to=3m
meas tran outp_off avg v(outp) from=2.5m to=3m
meas tran outn_off avg v(outn) from=2.5m to=3m
let idd_off_ua = -idd * 1e6
let vcm_off_v = vcm_off
let out_off_v = (outp_off + outn_off) / 2
print idd_off_ua
print vcm_off_v
print out_off_v
.endc
.end
