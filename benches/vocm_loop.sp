vocm buffer loop gain, from its closed-loop response in unity gain
.include ../cells/bias.sp
.include ../cells/trim_dac.sp

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias itrim vocm vcmi vbctrl vbp vbn vbpc vbnc vfold vsrc vdd 0 bias

* trim DAC at code 31 with the half step on, the load of the trim reference
Vtrimhigh trimhigh 0 {vdd}
Xtrim 0 trimhigh trimhigh trimhigh trimhigh trimhigh trimhigh 0 0 0 0 0 trimhigh 0 itrim foldp foldn vdd 0 trim_dac
Vfoldp foldp 0 0.26
Vfoldn foldn 0 0.26

* the CMFB refresh capacitors that vocm drives in hold, and the vcm pin's wire
XCrefp vocm 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCrefn vocm 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
Cwvcm vocm 0 10f

* test current into the divider node that the buffer follows
Imid 0 xbias.mid dc 0 ac 1

.control
save vdd vocm xbias.mid
op
let vocm_error_mv = 1000*(v(vocm) - v(vdd)/2)
print vocm_error_mv
ac dec 40 1e3 1e10
* The buffer follows mid with unity feedback, so its loop gain is H/(1 - H).
let h = v(vocm)/v(xbias.mid)
let t = h/(1 - h)
let tmag = abs(t)
let tph = 180*cph(t)/pi
let dc_gain_db = db(tmag[0])
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
print dc_gain_db fc_mhz pm_deg
.endc
.end
