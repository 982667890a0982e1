* gain-boosted OTA: core with two aux_p and two aux_n
.subckt ota inp inn outp outn ctrl foldp foldn vbp vbn vbpc vbnc vfold vsrc vdd vss
Xcore inp inn outp outn ctrl foldp foldn ncasp ncasn srcp srcn pcasp pcasn vbp vbn vdd vss ota_core
Xauxfp vfold foldp ncasp vbp vbn vbnc vbpc vdd vss aux_p
Xauxfn vfold foldn ncasn vbp vbn vbnc vbpc vdd vss aux_p
Xauxsp vsrc srcp pcasp vbp vbn vbpc vdd vss aux_n
Xauxsn vsrc srcn pcasn vbp vbn vbpc vdd vss aux_n

* noise-limiting capacitor across the outputs
* It counts twice for the differential mode, leaves the common-mode loop alone and is cleared
* by the output reset in every sample phase.
XCx outp outn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF, three times the load of the differential mode with the 1 pF loads, so kT/C noise falls by about 3
.ends ota
