kethold settling: a -0.6 to +0.6 V differential step, then a 500 ns hold
.include ../cells/kethold.sp

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* input driver: -0.6 V for 20 cycles, then +0.6 V from 5 ns before the last sample phase
Ecm drive 0 vcm 0 1
Vinp srcp drive pwl(0 -0.3 1995n -0.3 1995.2n 0.3)
Vinn srcn drive pwl(0 0.3 1995n 0.3 1995.2n -0.3)
Rinp srcp inp 50
Rinn srcn inn 50

* clock: 20 cycles at 10 MS/s to settle the SC-CMFB, then 50 ns of sample and 500 ns of hold
Vclk clk_src 0 pwl(0 0 0.2n {vdd} 50n {vdd} 50.2n 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 200n 0
+ 200.2n {vdd} 250n {vdd} 250.2n 0 300n 0 300.2n {vdd} 350n {vdd} 350.2n 0 400n 0 400.2n {vdd} 450n {vdd}
+ 450.2n 0 500n 0 500.2n {vdd} 550n {vdd} 550.2n 0 600n 0 600.2n {vdd} 650n {vdd} 650.2n 0 700n 0 700.2n {vdd}
+ 750n {vdd} 750.2n 0 800n 0 800.2n {vdd} 850n {vdd} 850.2n 0 900n 0 900.2n {vdd} 950n {vdd} 950.2n 0 1000n 0
+ 1000.2n {vdd} 1050n {vdd} 1050.2n 0 1100n 0 1100.2n {vdd} 1150n {vdd} 1150.2n 0 1200n 0 1200.2n {vdd}
+ 1250n {vdd} 1250.2n 0 1300n 0 1300.2n {vdd} 1350n {vdd} 1350.2n 0 1400n 0 1400.2n {vdd} 1450n {vdd}
+ 1450.2n 0 1500n 0 1500.2n {vdd} 1550n {vdd} 1550.2n 0 1600n 0 1600.2n {vdd} 1650n {vdd} 1650.2n 0 1700n 0
+ 1700.2n {vdd} 1750n {vdd} 1750.2n 0 1800n 0 1800.2n {vdd} 1850n {vdd} 1850.2n 0 1900n 0 1900.2n {vdd}
+ 1950n {vdd} 1950.2n 0 2000n 0 2000.2n {vdd} 2050n {vdd} 2050.2n 0 2600n 0)
Rclk clk_src clk 50

* logic held in reset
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

* next stage
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* KLU runs these transients about 1.5 times faster than the default solver
.option klu

* the clock, for the plot of the hold phase
.save v(clk_src)

.control
save v(outp) v(outn)
tran 0.05n 2.55u 0 0.2n

* the long hold starts at the falling clock edge at 2.05 us and ends at 2.55 us
* Both readings count from that edge, not from the hold phase. The phase generator opens s1 0.7
* to 1.4 ns after the edge and closes s2 after its non-overlap, 1.3 to 3.2 ns after it (ff to ss),
* so at 2.07 us the hold loop has had only 17 to 19 ns to settle.
let vod = v(outp) - v(outn)

* A failed measure keeps its old value, so each starts from one it cannot return.
let v_20ns = 1e9
let v_early = 1e9
let v_final = 1e9
meas tran v_20ns find vod at=2.07u
meas tran v_early find vod at=2.09u
meas tran v_final find vod at=2.549u
if (v_20ns = 1e9) | (v_early = 1e9) | (v_final = 1e9)
  echo stopped: the held output was not found in the run
  quit
end
let error_20ns_mv = abs(v_20ns - v_final) * 1e3
let error_mv = abs(v_early - v_final) * 1e3
print error_20ns_mv error_mv v_final

* waveforms for the datasheet
let clk_src = v(clk_src)
set wr_singlescale
set wr_vecnames
wrdata settle.txt clk_src vod
.endc
.end
