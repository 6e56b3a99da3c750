gm and cmfb block characterisation

.param lrd_unit=875u lrd_gyrator=550u lrd_input=2219u
.param ib_unit=125n ib_gyrator=187.5n ib_input=250n trim_pct=100
.param ib_trimmed={ib_unit*trim_pct/100} ib_gyr_trimmed={ib_gyrator*trim_pct/100}

vsup vdd 0 {vdd}
vref vcm 0 {vdd/3}

* unit gm into a differential short, also the noise run
vinu diffu 0 dc 0 ac 1
einpu inpu vcm diffu 0 0.5
einnu innu vcm diffu 0 -0.5
vddgu vddgu 0 {vdd}
vddcu vddcu 0 {vdd}
xgu inpu innu outpu outnu cmcu ibgu vddgu 0 gm lrd={lrd_unit}
xcu outpu outnu vcm cmcu ibcu vddcu 0 cmfb
ibgu ibgu 0 {ib_trimmed}
ibcu ibcu 0 {ib_trimmed}
vopu outpu vcm 0
vonu outnu vcm 0
* noiseless transresistance of 1 megohm on the differential output current
hnoise noutu 0 poly(2) vopu vonu 0 0.5meg -0.5meg

* unit gm output conductance, outputs driven differentially
xgo vcm vcm outpo outno cmco ibgo vdd 0 gm lrd={lrd_unit}
xco outpo outno vcm cmco ibco vdd 0 cmfb
ibgo ibgo 0 {ib_trimmed}
ibco ibco 0 {ib_trimmed}
vopo outpo vcm dc 0 ac 0.5
vono outno vcm dc 0 ac 0.5 180

* gyrator gm
ving diffg 0 dc 0 ac 1
einpg inpg vcm diffg 0 0.5
einng inng vcm diffg 0 -0.5
xgg inpg inng outpg outng cmcg ibgg vdd 0 gm lrd={lrd_gyrator}
xcg outpg outng vcm cmcg ibcg vdd 0 cmfb
ibgg ibgg 0 {ib_gyr_trimmed}
ibcg ibcg 0 {ib_gyr_trimmed}
vopg outpg vcm 0
vong outng vcm 0

* input gm, untrimmed
vini diffi 0 dc 0 ac 1
einpi inpi vcm diffi 0 0.5
einni inni vcm diffi 0 -0.5
xgi inpi inni outpi outni cmci ibgi vdd 0 gm lrd={lrd_input}
xci outpi outni vcm cmci ibci vdd 0 cmfb
ibgi ibgi 0 {ib_input}
ibci ibci 0 {ib_input}
vopi outpi vcm 0
voni outni vcm 0

* common-mode loops, broken at the cmfb sense inputs by a series source in each
* the sense gates load the 3 pF node lightly, so the series injection reads the loop gain directly
* k equal loops on one node with 3 pF per side act as one loop with 3 pF / k per side
xgl1 vcm vcm outpl1 outnl1 cmcl1 ibgl1 vdd 0 gm lrd={lrd_unit}
xcl1 senpl1 sennl1 vcm cmcl1 ibcl1 vdd 0 cmfb
ibgl1 ibgl1 0 {ib_trimmed}
ibcl1 ibcl1 0 {ib_trimmed}
vipl1 senpl1 outpl1 dc 0 ac 1
vinl1 sennl1 outnl1 dc 0 ac 1
cpl1 outpl1 0 3p
cnl1 outnl1 0 3p

xgl3 vcm vcm outpl3 outnl3 cmcl3 ibgl3 vdd 0 gm lrd={lrd_unit}
xcl3 senpl3 sennl3 vcm cmcl3 ibcl3 vdd 0 cmfb
ibgl3 ibgl3 0 {ib_trimmed}
ibcl3 ibcl3 0 {ib_trimmed}
vipl3 senpl3 outpl3 dc 0 ac 1
vinl3 sennl3 outnl3 dc 0 ac 1
cpl3 outpl3 0 1p
cnl3 outnl3 0 1p

xgy3 vcm vcm outpy3 outny3 cmcy3 ibgy3 vdd 0 gm lrd={lrd_gyrator}
xcy3 senpy3 senny3 vcm cmcy3 ibcy3 vdd 0 cmfb
ibgy3 ibgy3 0 {ib_gyr_trimmed}
ibcy3 ibcy3 0 {ib_gyr_trimmed}
vipy3 senpy3 outpy3 dc 0 ac 1
viny3 senny3 outny3 dc 0 ac 1
cpy3 outpy3 0 1p
cny3 outny3 0 1p

.control
* trim range 0.6 to 1.7 of nominal current, printed with a _x60 or _x170 suffix
foreach pct 100 60 170
  alterparam trim_pct = $pct
  reset
  if $pct = 100
    set sfx = ""
  else
    set sfx = "_x$pct"
  end

  * operating point
  op
  let headroom_v = v(vdd) - max(v(xgu.srcp), v(xgu.srcn))
  let ibias_v = v(ibgu)
  let load_drain_v = v(xgl1.dropp)
  let cascode_vds_v = (v(outpl1) + v(outnl1)) / 2 - v(xgl1.dropp)
  let cmc_v = v(cmcl1)
  let cm_offset_mv = 1000 * ((v(outpl1) + v(outnl1)) / 2 - v(vcm))
  let cm_offset_gyrator_mv = 1000 * ((v(outpy3) + v(outny3)) / 2 - v(vcm))
  let i_gm_ua = -1e6 * i(vddgu)
  let i_cmfb_ua = -1e6 * i(vddcu)
  let rpair_unit = 1 / @n.xgu.xpairp.nsg13_lv_pmos[gm] + 1 / @n.xgu.xpairn.nsg13_lv_pmos[gm]
  let rpair_gyrator = 1 / @n.xgg.xpairp.nsg13_lv_pmos[gm] + 1 / @n.xgg.xpairn.nsg13_lv_pmos[gm]
  let rpair_input = 1 / @n.xgi.xpairp.nsg13_lv_pmos[gm] + 1 / @n.xgi.xpairn.nsg13_lv_pmos[gm]
  set rpu = $&rpair_unit
  set rpg = $&rpair_gyrator
  set rpi = $&rpair_input
  echo "headroom_v$sfx = $&headroom_v"
  echo "ibias_v$sfx = $&ibias_v"
  echo "load_drain_v$sfx = $&load_drain_v"
  echo "cascode_vds_v$sfx = $&cascode_vds_v"
  echo "cmc_v$sfx = $&cmc_v"
  echo "cm_offset_mv$sfx = $&cm_offset_mv"
  echo "cm_offset_gyrator_mv$sfx = $&cm_offset_gyrator_mv"
  echo "i_gm_ua$sfx = $&i_gm_ua"
  echo "i_cmfb_ua$sfx = $&i_cmfb_ua"

  * gm at 1 Hz, output conductance, loop gains
  ac dec 20 1 100meg
  let gmu = real((i(vopu) - i(vonu)) / 2)
  let gmg = real((i(vopg) - i(vong)) / 2)
  let gmi = real((i(vopi) - i(voni)) / 2)
  let gmunit = gmu[0]
  let gmgyr = gmg[0]
  let gminput = gmi[0]
  let dunit = gmunit * $rpu
  let dgyr = gmgyr * $rpg
  let dinput = gminput * $rpi
  let gout = -real(i(vopo)[0]) / 0.5

  * return ratio of each loop, positive at dc for negative feedback
  let tunit1 = -(v(outpl1) + v(outnl1)) / (v(senpl1) + v(sennl1))
  let tunit3 = -(v(outpl3) + v(outnl3)) / (v(senpl3) + v(sennl3))
  let tgyr3 = -(v(outpy3) + v(outny3)) / (v(senpy3) + v(senny3))

  * unity crossing by interpolation between the two bracketing points
  foreach loop tunit1 tunit3 tgyr3
    let mag = db($loop)
    let phase = 180 / pi * cph($loop)
    let k = mean(mag gt 0) * length(mag) - 1
    let f = (0 - mag[k]) / (mag[k + 1] - mag[k])
    let pm_$loop = 180 + phase[k] + f * (phase[k + 1] - phase[k])
    let fc_$loop = real(frequency[k] * (frequency[k + 1] / frequency[k]) ^ f)
  end

  let gm_unit_us = gmunit * 1e6
  let gm_gyrator_us = gmgyr * 1e6
  let gm_input_us = gminput * 1e6
  let gout_unit_ns = gout * 1e9
  let gm_over_gout_unit = gmunit / gout
  let fc_unit_k3_khz = fc_tunit3 / 1000
  echo "gm_unit_us$sfx = $&gm_unit_us"
  echo "gm_gyrator_us$sfx = $&gm_gyrator_us"
  echo "gm_input_us$sfx = $&gm_input_us"
  echo "d_unit$sfx = $&dunit"
  echo "d_gyrator$sfx = $&dgyr"
  echo "d_input$sfx = $&dinput"
  echo "gout_unit_ns$sfx = $&gout_unit_ns"
  echo "gm_over_gout_unit$sfx = $&gm_over_gout_unit"
  echo "pm_unit_k1_deg$sfx = $&pm_tunit1"
  echo "pm_unit_k3_deg$sfx = $&pm_tunit3"
  echo "pm_gyrator_k3_deg$sfx = $&pm_tgyr3"
  echo "fc_unit_k3_khz$sfx = $&fc_unit_k3_khz"

  * input-referred noise of the unit cell, nominal current only
  if $pct = 100
    noise v(noutu) vinu lin 7 1k 7k
    setplot previous
    let density = inoise_spectrum * 1e9
    let noise_unit_1k_nv = density[0]
    let noise_unit_7k_nv = density[6]
    echo "noise_unit_1k_nv = $&noise_unit_1k_nv"
    echo "noise_unit_7k_nv = $&noise_unit_7k_nv"
    noise v(noutu) vinu dec 20 100 7k
    let noise_unit_uvrms = inoise_total * 1e6
    echo "noise_unit_uvrms = $&noise_unit_uvrms"
  end
  destroy all
end
.endc
.end
