patgyr recovery from a 1 kHz tone at three times full scale
.include cells/ladder_caps.spice
.include cells/patgyr.spice
.param overload=0.15 tone=0.05

vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss inp inn outp outn vcm vdd vss vss vss vss vdd vss vss patgyr

* tone envelope per side, 300 mV peak differential for 2 ms, then 100 mV
* the step ends at a zero crossing of the tone, so the input stays continuous
vamp amp 0 pwl(0 {overload} 1.999m {overload} 2m {tone})
ecm cm 0 vcm 0 1
bsp sp cm v = v(amp) * sin(6283.185307179586 * time)
bsn sn cm v = -v(amp) * sin(6283.185307179586 * time)
rsp sp inp 5k
rsn sn inn 5k

* converter input
clp outp 0 2p
cln outn 0 2p

.options method=gear

* both runs start from the operating point, and the post script fails on an operating-point fallback.
* the envelope is written with the output, so the post script finds the end of the overload
* and fails when the second run still carries it
.control
set wr_singlescale
set wr_vecnames
tran 10u 5m 0 10u
let vout = v(outp) - v(outn)
let envelope = v(amp)
wrdata overload_recovered.dat vout envelope

* same run with the tone alone, long enough for the same window after its start
alterparam overload=0.05
reset
tran 10u 3m 0 10u
let vout = v(outp) - v(outn)
let envelope = v(amp)
wrdata overload_plain.dat vout envelope
.endc
.end
