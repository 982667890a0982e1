comparator decision delay and 1 mV resolution at 0.8 and 1.0 V common mode
.include ../cells/comparator.sp

Vsup vdd 0 {vdd}

* strobe at 10 MHz, rising at 50, 150, 250, 350 and 450 ns
Vstb stbd 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Rstb stbd strobe 50

* inputs through 50 ohm, changed while strobe is low
Vinp inpd 0 pwl(0 0.795 110n 0.795 111n 0.8005 210n 0.8005 211n 0.7995 310n 0.7995 311n 1.0005 410n 1.0005 411n 0.9995)
Vinn innd 0 pwl(0 0.805 110n 0.805 111n 0.7995 210n 0.7995 211n 0.8005 310n 0.8005 311n 0.9995 410n 0.9995 411n 1.0005)
Rinp inpd inp 50
Rinn innd inn 50

Xcmp inp inn strobe cmp vdd 0 comparator

* logic input and wire as the load
Xload cmp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.control
set noaskquit
save v(strobe) v(cmp) v(vdd)
tran 20p 500n
let half = v(vdd)[0] / 2
set halfs = "$&half"
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let s1 = 0
let s2 = 0
let s3 = 0
let s4 = 0
meas tran s1 when v(strobe)=$halfs rise=1 td=140n
meas tran s2 when v(strobe)=$halfs rise=1 td=240n
meas tran s3 when v(strobe)=$halfs rise=1 td=340n
meas tran s4 when v(strobe)=$halfs rise=1 td=440n
meas tran t1 when v(cmp)=$halfs rise=1 td=140n
meas tran t2 when v(cmp)=$halfs fall=1 td=240n
meas tran t3 when v(cmp)=$halfs rise=1 td=340n
meas tran t4 when v(cmp)=$halfs fall=1 td=440n
meas tran c0 find v(cmp) at=95n
meas tran c1 find v(cmp) at=195n
meas tran c2 find v(cmp) at=295n
meas tran c3 find v(cmp) at=395n
meas tran c4 find v(cmp) at=495n

* delays of the 1 mV decisions
let d1 = (t1 - s1) * 1e9
let d2 = (t2 - s2) * 1e9
let d3 = (t3 - s3) * 1e9
let d4 = (t4 - s4) * 1e9
let delay_ns = d1
if d2 > delay_ns
  let delay_ns = d2
end
if d3 > delay_ns
  let delay_ns = d3
end
if d4 > delay_ns
  let delay_ns = d4
end
let delay_cm08_ns = d1
if d2 > d1
  let delay_cm08_ns = d2
end
let delay_cm10_ns = d3
if d4 > d3
  let delay_cm10_ns = d4
end
let resolves_1mv = 0
if (c0 < half) & (c1 > half) & (c2 < half) & (c3 > half) & (c4 < half) & (t1 > 0) & (t2 > 0) & (t3 > 0) & (t4 > 0)
  let resolves_1mv = 1
end
print delay_cm08_ns delay_cm10_ns delay_ns resolves_1mv
.endc
.end
