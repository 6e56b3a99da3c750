trim block code sweep

.param code=16
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)}

vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vt0 trim0 0 {vdd*b0}
vt1 trim1 0 {vdd*b1}
vt2 trim2 0 {vdd*b2}
vt3 trim3 0 {vdd*b3}
vt4 trim4 0 {vdd*b4}

* reference from the bias cell, so the corner moves it as in the filter
xref vdd vcm iref g_in c_in vdd 0 bias
xlg_in g_in g_in vddl vddl sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlc_in c_in c_in vddl vddl sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xdut trim0 trim1 trim2 trim3 trim4 iref g_src g_load g_a1 g_a2 g_b1 g_b2 c_src c_load c_a1 c_a2 c_b1 c_b2 0 0 band0_n band1_n vdd 0 trim

* consumer diodes, with series sources to read the currents
.subckt load_unit port vddl
vsense vddl top 0
xm port port top vddl sg13_lv_pmos w=8u l=8u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
.ends load_unit
.subckt load_gyrator port vddl
vsense vddl top 0
xm port port top vddl sg13_lv_pmos w=12u l=8u ng=12 as=2.62p ad=2.28p ps=19.56u pd=16.56u
.ends load_gyrator
xlg_src g_src vddl load_unit
xlg_load g_load vddl load_unit
xlc_src c_src vddl load_unit
xlc_load c_load vddl load_unit
xlg_a1 g_a1 vddl load_gyrator
xlg_a2 g_a2 vddl load_gyrator
xlg_b1 g_b1 vddl load_gyrator
xlg_b2 g_b2 vddl load_gyrator
xlc_a1 c_a1 vddl load_gyrator
xlc_a2 c_a2 vddl load_gyrator
xlc_b1 c_b1 vddl load_gyrator
xlc_b2 c_b2 vddl load_gyrator

.control
let g_src_all = vector(32)
let g_a1_all = vector(32)
let idd_all = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let g_src_all[k] = i(v.xlg_src.vsense)
  let g_a1_all[k] = i(v.xlg_a1.vsense)
  let idd_all[k] = -i(vsup)
  let k = k + 1
end

let step_max = 0
let step_min = 1
let k = 0
while k < 32
  if k > 0
    let step = g_src_all[k]/g_src_all[k-1] - 1
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  let k = k + 1
end

let step_max_pct = step_max*100
let step_min_pct = step_min*100
let trim_ratio = g_src_all[31]/g_src_all[0]
let g_a1_ratio = g_a1_all[31]/g_a1_all[0]
let g_src_code16_na = g_src_all[16]*1e9
let g_a1_code16_na = g_a1_all[16]*1e9
let idd_code16_ua = idd_all[16]*1e6
echo step_max_pct = $&step_max_pct
echo step_min_pct = $&step_min_pct
echo trim_ratio = $&trim_ratio
echo g_a1_ratio = $&g_a1_ratio
echo g_src_code16_na = $&g_src_code16_na
echo g_a1_code16_na = $&g_a1_code16_na
echo idd_code16_ua = $&idd_code16_ua
.endc

.end
