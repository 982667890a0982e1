kethold start-up: supply ramp from zero in 1 us, then 5 us with the clock running
.include ../cells/kethold.sp

* supply and bias current ramp together
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias pwl(0 0 1u 10u)

* zero differential input at the vcm level, 50 ohm per side
Ecm drive 0 vcm 0 1
Rinp drive inp 50
Rinn drive inn 50

* clock from the end of the ramp
Vclk clk_src 0 pulse(0 {vdd} 1u 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 50

* logic in reset, its outputs on the ramping supply
Rt5 trim5 0 50
Rt4 vdd trim4 50
Rt3 vdd trim3 50
Rt2 vdd trim2 50
Rt1 vdd trim1 50
Rt0 vdd trim0 50
Rhalf vdd half 50
Rcal cal 0 50
Rores ores 0 50
Rstrobe strobe 0 50

Xdut vdd 0 inp inn outp outn vcm ibias clk trim5 trim4 trim3 trim2 trim1 trim0 half cal ores strobe cmp kethold

* next stage
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* KLU runs these transients about 1.5 times faster than the default solver.
* reltol is 1e-4 because at the default 1e-3 the charge that Cr keeps when the CMFB refresh switches open
* came out up to 20 mV apart from cycle to cycle, and the output common mode wandered by 16 mV.
.option klu reltol=1e-4

.control
save v(clk_src) v(outp) v(outn) v(vcm) v(xdut.vcmi) v(xdut.ctrl) v(xdut.foldp) v(xdut.foldn) v(xdut.xota.srcp) v(xdut.xota.srcn) v(xdut.xota.ncasp) v(xdut.xota.pcasp)
* The start-up time is read once a cycle, 1 ns before each rising clock edge, so a 1 ns step ceiling is enough:
* it gives the same settle_us as 0.2 ns at the three corners in about 60 % of the time (doc/notes/ci-time.md).
tran 0.05n 6u 0 1n
let clk_src = v(clk_src)
let ocm = (v(outp) + v(outn)) / 2
let vocm = v(vcm)
let vcmi = v(xdut.vcmi)
let ctrl = v(xdut.ctrl)
let foldp = v(xdut.foldp)
let foldn = v(xdut.foldn)
let srcp = v(xdut.xota.srcp)
let srcn = v(xdut.xota.srcn)
let ncasp = v(xdut.xota.ncasp)
let pcasp = v(xdut.xota.pcasp)
set wr_singlescale
set wr_vecnames
wrdata startup.txt clk_src ocm vocm vcmi ctrl foldp foldn srcp srcn ncasp pcasp
.endc
.end
