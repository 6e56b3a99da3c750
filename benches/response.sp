patgyr response at the mid trim code
.include cells/ladder_caps.spice
.include cells/patgyr.spice

vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss inp inn outp outn vcm vdd vss vss vss vss vdd vss vss patgyr

* 10 kohm differential source at vcm
ecm cm 0 vcm 0 1
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp 5k
rsn sn inn 5k

* converter input
clp outp 0 2p
cln outn 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 10meg
let gain = db(v(outp) - v(outn))
wrdata response.dat gain
.endc
.end
