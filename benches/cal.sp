kethold calibration: 1.5 us at zero trim, calibration from enable, zero input after
.include ../cells/kethold.sp
.include cal_logic.inc

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* zero differential input at the vcm level, 50 ohm per side
Ecm drive 0 vcm 0 1
Rinp drive inp 50
Rinn drive inn 50

* clock and enable; en rises 10 ns after a clock edge, once the output common mode has settled (1.4 us at ss)
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 1.51u 0 1.5102u {vdd})
Ren en_src en 50

Xdut vdd 0 inp inn outp outn vcm ibias clk trim5 trim4 trim3 trim2 trim1 trim0 half cal ores strobe cmp kethold

* next stage
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* KLU runs these transients about 1.5 times faster than the default solver
.option klu

* logic and comparator nets, for the plot of the search
.save v(en) v(strobe) v(cmp)

.control
* With an XSPICE A device in the circuit (the logic's bridges and d_cosim) ngspice lowers trtol from 7 to 1 for
* the whole circuit, so this bench stepped far more finely than the record, settle and start-up benches. xtrtol
* keeps the default of those benches: the same codes at every corner and sample tried, OTA offsets within 2.2 uV
* and channel offsets within 6.6 uV, in about 60 % of the time (doc/notes/ci-time.md).
set xtrtol=7
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(done) v(lt5) v(lt4) v(lt3) v(lt2) v(lt1) v(lt0)
* A 2 ns step ceiling gives the same codes and done times as 1 ns and moves the calibrated offsets by under
* 0.2 uV, in 74 % (tt) to 95 % (ss) of the time; 1 ns had halved the time of 0.2 ns (doc/notes/ci-time.md).
tran 0.05n 7.3u 0 2n

* held outputs and OTA inputs late in a hold phase, before enable and four cycles after done
let vod = v(outp) - v(outn)
let vid = v(xdut.sump) - v(xdut.sumn)
meas tran out_before avg vod from=1.37u to=1.398u
meas tran out_after avg vod from=7.17u to=7.198u
meas tran in_after avg vid from=7.17u to=7.198u
meas tran done_at when v(done)=0.9 rise=1
let done_us = (done_at - 1.5101e-6) * 1e6
let channel_offset_before_mv = abs(out_before) * 1e3
let channel_offset_after_mv = abs(out_after) * 1e3
let ota_offset_after_mv = abs(in_after) * 1e3

let code = 0
let weight = 1
foreach bit lt0 lt1 lt2 lt3 lt4 lt5
  meas tran level find v($bit) at=7.2u
  let code = code + weight * (level gt 0.9)
  let weight = weight * 2
end
print done_us channel_offset_before_mv channel_offset_after_mv ota_offset_after_mv code

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata cal.txt en strobe cmp done lt5 lt4 lt3 lt2 lt1 lt0 vod vid
.endc
.end
