trim_dac code sweep with the folding nodes held at 0.25 V
.include ../cells/trim_dac.sp

Vsup vdd 0 {vdd}

* code bits through 50 ohm
Vt5 t5d 0 0
Vt4 t4d 0 0
Vt3 t3d 0 0
Vt2 t2d 0 0
Vt1 t1d 0 0
Vt0 t0d 0 0
Vt5b t5bd 0 {vdd}
Vt4b t4bd 0 {vdd}
Vt3b t3bd 0 {vdd}
Vt2b t2bd 0 {vdd}
Vt1b t1bd 0 {vdd}
Vt0b t0bd 0 {vdd}
Vh halfd 0 {vdd}
Vhb halfbd 0 0
Rt5 t5d t5 50
Rt4 t4d t4 50
Rt3 t3d t3 50
Rt2 t2d t2 50
Rt1 t1d t1 50
Rt0 t0d t0 50
Rt5b t5bd t5b 50
Rt4b t4bd t4b 50
Rt3b t3bd t3b 50
Rt2b t2bd t2b 50
Rt1b t1bd t1b 50
Rt0b t0bd t0b 50
Rh halfd half 50
Rhb halfbd halfb 50

* reference sink and folding nodes
Iref iref 0 10u
Vfp foldp 0 0.25
Vfn foldn 0 0.25

Xdac t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b half halfb iref foldp foldn vdd 0 trim_dac

.control
set noaskquit
op
let vsupply = v(vdd)
let vref = v(iref)
set vh = "$&vsupply"
set vrefs = "$&vref"
destroy all

* sweep results live in their own plot, since each op opens a new one
setplot new
set sweep = $curplot
let dif1 = vector(64)
let dif0 = vector(64)
let tot1 = vector(64)
let tot0 = vector(64)
let pos1 = vector(64)

foreach h 1 0
  if $h = 1
    alter vh dc = $vh
    alter vhb dc = 0
  else
    alter vh dc = 0
    alter vhb dc = $vh
  end
  let k = 0
  while k < 64
    let bit = floor(k / 1) - 2 * floor(k / 2)
    let von = bit * $vh
    let voff = (1 - bit) * $vh
    alter vt0 dc = $&von
    alter vt0b dc = $&voff
    let bit = floor(k / 2) - 2 * floor(k / 4)
    let von = bit * $vh
    let voff = (1 - bit) * $vh
    alter vt1 dc = $&von
    alter vt1b dc = $&voff
    let bit = floor(k / 4) - 2 * floor(k / 8)
    let von = bit * $vh
    let voff = (1 - bit) * $vh
    alter vt2 dc = $&von
    alter vt2b dc = $&voff
    let bit = floor(k / 8) - 2 * floor(k / 16)
    let von = bit * $vh
    let voff = (1 - bit) * $vh
    alter vt3 dc = $&von
    alter vt3b dc = $&voff
    let bit = floor(k / 16) - 2 * floor(k / 32)
    let von = bit * $vh
    let voff = (1 - bit) * $vh
    alter vt4 dc = $&von
    alter vt4b dc = $&voff
    let bit = floor(k / 32) - 2 * floor(k / 64)
    let von = bit * $vh
    let voff = (1 - bit) * $vh
    alter vt5 dc = $&von
    alter vt5b dc = $&voff
    op
    let dd = (i(vfp) - i(vfn)) * 1e6
    let tt = (i(vfp) + i(vfn)) * 1e6
    let pp = i(vfp) * 1e6
    set dds = "$&dd"
    set tts = "$&tt"
    set pps = "$&pp"
    destroy $curplot
    setplot $sweep
    if $h = 1
      let dif1[k] = $dds
      let tot1[k] = $tts
      let pos1[k] = $pps
    else
      let dif0[k] = $dds
      let tot0[k] = $tts
    end
    let k = k + 1
  end
end

* code 63 at full scale with the folding nodes 50 mV lower, where the unit's switch must stay saturated
op
let high = i(vfp)
set highs = "$&high"
destroy $curplot
alter vfp dc = 0.2
alter vfn dc = 0.2
op
let low = i(vfp)
set lows = "$&low"
destroy $curplot
setplot $sweep
let droop_0v2_pct = 100 * (1 - $lows / $highs)

* step errors in steps
let avg1 = (dif1[63] - dif1[0]) / 63
let avg0 = (dif0[63] - dif0[0]) / 63
let err1 = abs((dif1[1,63] - dif1[0,62]) / avg1 - 1)
let err0 = abs((dif0[1,63] - dif0[0,62]) / avg0 - 1)
let step_error_max = vecmax(err1)
if vecmax(err0) > step_error_max
  let step_error_max = vecmax(err0)
end

* steps 30 to 34, either side of the sign change at 31 to 32
let sign_step_error = vecmax(err1[30,33])
if vecmax(err0[30,33]) > sign_step_error
  let sign_step_error = vecmax(err0[30,33])
end

* code 63 puts 32 units on foldp and code 0 puts 31 on foldn
let unit_ua = (tot1[63] + tot1[0]) / 63
let msb_step_error = err1[31]
let step_ua = avg1
let diff_ua_code0 = dif1[0]
let diff_ua_code32 = dif1[32]
let diff_ua_code63 = dif1[63]
let diff_ua_code32_half0 = dif0[32]
* +0.5: the half unit moves the trim the way a higher code does, so the kept code rounds
let half_step = (dif1[32] - dif0[32]) / avg1
let iref_v = $vrefs

* folding-node current at zero trim, and the most on one node, which the OTA's sink must carry
let zero_trim_ua = tot1[31]
let full_scale_ua = pos1[63]
if tot0[0] > full_scale_ua
  let full_scale_ua = tot0[0]
end
print unit_ua step_ua step_error_max msb_step_error sign_step_error diff_ua_code0 diff_ua_code32 diff_ua_code63 diff_ua_code32_half0 half_step iref_v zero_trim_ua full_scale_ua droop_0v2_pct
.endc
.end
