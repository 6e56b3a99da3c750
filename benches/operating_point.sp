patgyr operating point at band codes 0 to 3
.include cells/ladder_caps.spice
.include cells/patgyr.spice

.param band=0

vdd vdd 0 {vdd}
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
* the echo lines mark each band code's part of the log for the post script
echo operating point at band code 0
op
let idd_band0_ua = -i(vdd) * 1e6
let out_band0_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
print idd_band0_ua out_band0_mv

alterparam band=1
reset
echo operating point at band code 1
op
let idd_band1_ua = -i(vdd) * 1e6
let out_band1_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
print idd_band1_ua out_band1_mv

alterparam band=2
reset
echo operating point at band code 2
op
let idd_band2_ua = -i(vdd) * 1e6
let out_band2_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
print idd_band2_ua out_band2_mv

alterparam band=3
reset
echo operating point at band code 3
op
let idd_band3_ua = -i(vdd) * 1e6
let out_band3_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
print idd_band3_ua out_band3_mv
.endc
.end
