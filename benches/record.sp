kethold record: 64 held samples of a 4.84375 MHz full-scale tone, trim at zero
.include ../cells/kethold.sp

.param fin=4.84375e6 amplitude=0.3

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* input driver: common mode from the vcm pin, 50 ohm per side
Ecm drive 0 vcm 0 1
Vinp srcp drive sin(0 {amplitude} {fin})
Vinn srcn drive sin(0 {-amplitude} {fin})
Rinp srcp inp 50
Rinn srcn inn 50

* clock: high is sample, 0.2 ns edges, 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 50

* logic held in reset: trim 011111, half step on, no calibration
Vhigh high 0 {vdd}
Rt5 trim5 0 50
Rt4 high trim4 50
Rt3 high trim3 50
Rt2 high trim2 50
Rt1 high trim1 50
Rt0 high trim0 50
Rhalf high half 50
Rcal cal 0 50
Rores ores 0 50
Rstrobe strobe 0 50

Xdut vdd 0 inp inn outp outn vcm ibias clk trim5 trim4 trim3 trim2 trim1 trim0 half cal ores strobe cmp kethold

* next stage: 1 pF per output
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* KLU runs these transients about 1.5 times faster than the default solver
.option klu

.control
save v(clk_src) v(srcp) v(srcn) v(outp) v(outn) i(Vdd) v(vdd)
tran 0.05n 8.1u 0 0.2n

* supply and bias-input power over the record
meas tran idd_avg avg i(Vdd) from=1.6u to=8.0u
meas tran vsupply avg v(vdd) from=1.6u to=8.0u
let power_mw = -idd_avg * vsupply * 1e3
print power_mw

let clk_src = v(clk_src)
let vin_diff = v(srcp) - v(srcn)
let vout_diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata record.txt clk_src vin_diff vout_diff
.endc
.end
