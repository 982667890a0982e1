cal_sar through d_cosim, one search with cmp held low and one with cmp held high

* clk rises at 25 ns and every 100 ns after
Vclk clkd 0 pulse(0 {vdd} 25n 0.2n 0.2n 49.8n 100n)
Rclk clkd clk 50

* en high from 200 ns, low at 6 us, high again at 6.5 us
Ven end 0 pwl(0 0 200n 0 200.2n {vdd} 6000n {vdd} 6000.2n 0 6500n 0 6500.2n {vdd})
Ren end en 50

* cmp low for the first search, high for the second
Vcmp cmpd 0 pwl(0 0 6100n 0 6100.2n {vdd})
Rcmp cmpd cmp 50

atologic [clk en cmp] [dclk den dcmp] tologic
.model tologic adc_bridge(in_low=0.6 in_high=1.0 rise_delay=0.1n fall_delay=0.1n)

asar [dclk den dcmp] [dt5 dt4 dt3 dt2 dt1 dt0 dhalf dcal dores dstrobe ddone dspare] null sar
.model sar d_cosim simulation="$ROOT/build/logic/cal_sar_cosim.so" delay=0.1n

atoanalog [dt5 dt4 dt3 dt2 dt1 dt0 dhalf dcal ddone] [t5 t4 t3 t2 t1 t0 half cal done] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

.control
set noaskquit
save v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(half) v(cal) v(done)
tran 1n 12u
let first_done = -1
let second_done = -1
meas tran first_done when v(done)=0.8 rise=1 td=100n
meas tran second_done when v(done)=0.8 rise=1 td=6100n

* codes read 0.5 us after each search
let code_cmp_low = 0
let code_cmp_high = 0
let half_after_low = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5
  meas tran vlow find v($bit) at=5.8u
  meas tran vhigh find v($bit) at=11.9u
  let code_cmp_low = code_cmp_low + weight * (vlow gt 0.8)
  let code_cmp_high = code_cmp_high + weight * (vhigh gt 0.8)
  let weight = weight * 2
end
meas tran vhalf find v(half) at=5.8u
meas tran vcal find v(cal) at=5.8u
let done_us = (first_done - 200.1e-9) * 1e6
let done_again_us = (second_done - 6500.1e-9) * 1e6
let half_after = vhalf gt 0.8
let cal_after = vcal gt 0.8
print code_cmp_low code_cmp_high done_us done_again_us half_after cal_after
.endc
.end
