trim step referred to the OTA input, from short-circuit output currents
.include ../cells/ota.sp
.include ../cells/bias.sp
.include ../cells/trim_dac.sp

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias itrim vocm vcmi vbctrl vbp vbn vbpc vbnc vfold vsrc vdd 0 bias

* code bits, set by the sweep below
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vt5b t5b 0 {vdd}
Vt4b t4b 0 {vdd}
Vt3b t3b 0 {vdd}
Vt2b t2b 0 {vdd}
Vt1b t1b 0 {vdd}
Vt0b t0b 0 {vdd}
Vhalf half 0 0
Vhalfb halfb 0 {vdd}
Xtrim t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b half halfb itrim foldp foldn vdd 0 trim_dac

* inputs at vcmi with a small differential step, outputs held at vocm, ctrl on its nominal level
Vdp inp vcmi dc 0
Vdn inn vcmi dc 0
Xota inp inn outp outn vbctrl foldp foldn vbp vbn vbpc vbnc vfold vsrc vdd 0 ota
Vop outp vocm dc 0
Von outn vocm dc 0

.control
* each op opens a new plot, so results are kept in variables
op
let current = i(Vop) - i(Von)
set base = "$&current"

* transconductance from +-0.5 mV
alter Vdp dc = 0.25m
alter Vdn dc = -0.25m
op
let current = i(Vop) - i(Von)
set iplus = "$&current"
alter Vdp dc = -0.25m
alter Vdn dc = 0.25m
op
let current = i(Vop) - i(Von)
set iminus = "$&current"
alter Vdp dc = 0
alter Vdn dc = 0

* all bits set against all clear
let vhigh = v(vdd)
alter Vt5 dc = $&vhigh
alter Vt4 dc = $&vhigh
alter Vt3 dc = $&vhigh
alter Vt2 dc = $&vhigh
alter Vt1 dc = $&vhigh
alter Vt0 dc = $&vhigh
alter Vt5b dc = 0
alter Vt4b dc = 0
alter Vt3b dc = 0
alter Vt2b dc = 0
alter Vt1b dc = 0
alter Vt0b dc = 0
op
let ifull = i(Vop) - i(Von)

* one step, averaged over the range, in input-referred mV
* the two runs are 1 mV of differential input apart
let gm_ms = abs($iplus - $iminus) / 1e-3 * 1e3
let step_ua = (ifull - $base) / 63 * 1e6
let step_mv = abs(step_ua / gm_ms)
* +1: a higher code raises outp, as the search assumes
let polarity = step_ua / abs(step_ua)
print gm_ms step_ua step_mv polarity

* OTA offset at zero trim, halfway between the end codes, input-referred
* positive where it raises outp, as a higher code does
let zero_ua = (ifull + $base) / 2 * 1e6
let offset_mv = zero_ua / gm_ms
print offset_mv
.endc
.end
