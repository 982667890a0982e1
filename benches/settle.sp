kethold settling: a -0.6 to +0.6 V differential step, then a 500 ns hold
.include ../cells/kethold.sp

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* input driver: the step lands 5 ns before each sample phase
Ecm drive 0 vcm 0 1
Vinp srcp drive pulse(-0.3 0.3 545n 0.2n 0.2n 549.8n 1100n)
Vinn srcn drive pulse(0.3 -0.3 545n 0.2n 0.2n 549.8n 1100n)
Rinp srcp inp 50
Rinn srcn inn 50

* clock: 50 ns of sample, 500 ns of hold
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 550n)
Rclk clk_src clk 50

* logic held in reset
Vhigh high 0 {vdd}
Rt5 high trim5 50
Rt4 trim4 0 50
Rt3 trim3 0 50
Rt2 trim2 0 50
Rt1 trim1 0 50
Rt0 trim0 0 50
Rhalf high half 50
Rcal cal 0 50
Rores ores 0 50
Rstrobe strobe 0 50

Xdut vdd 0 inp inn outp outn vcm ibias clk trim5 trim4 trim3 trim2 trim1 trim0 half cal ores strobe cmp kethold

* next stage
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
save v(outp) v(outn)
tran 0.05n 2.2u 0 0.2n

* the fourth hold starts at the falling clock edge at 1.7 us and ends at 2.2 us
let vod = v(outp) - v(outn)
meas tran v_early find vod at=1.74u
meas tran v_final find vod at=2.199u
let error_mv = abs(v_early - v_final) * 1e3
print error_mv v_final
.endc
.end
