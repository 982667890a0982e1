kethold typical run: enable, calibration through the logic with the tone on, then a 64-sample record
.include ../cells/kethold.sp
.include cal_logic.inc

.param fin=4.84375e6 amplitude=0.3

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* input driver: common mode from the vcm pin, 50 ohm per side, tone on from the start
Ecm drive 0 vcm 0 1
Vinp srcp drive sin(0 {amplitude} {fin})
Vinn srcn drive sin(0 {-amplitude} {fin})
Rinp srcp inp 50
Rinn srcn inn 50

* clock and enable, 0.2 ns edges, 50 ohm; en rises 10 ns after a clock edge
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 1.01u 0 1.0102u {vdd})
Ren en_src en 50

Xdut vdd 0 inp inn outp outn vcm ibias clk trim5 trim4 trim3 trim2 trim1 trim0 half cal ores strobe cmp kethold

* next stage
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* KLU runs these transients about 1.5 times faster than the default solver
.option klu

.control
save v(clk_src) v(srcp) v(srcn) v(outp) v(outn) v(done) v(lt5) v(lt4) v(lt3) v(lt2) v(lt1) v(lt0)
tran 0.05n 12.9u 0 0.2n
meas tran done_at when v(done)=0.9 rise=1
let done_us = (done_at - 1.0101e-6) * 1e6
let code = 0
let weight = 1
foreach bit lt0 lt1 lt2 lt3 lt4 lt5
  meas tran level find v($bit) at=12.8u
  let code = code + weight * (level gt 0.9)
  let weight = weight * 2
end
print done_us code
let clk_src = v(clk_src)
let vin_diff = v(srcp) - v(srcn)
let vout_diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata record.txt clk_src vin_diff vout_diff
.endc
.end
