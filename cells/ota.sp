* gain-boosted OTA: core with two aux_p and two aux_n
.subckt ota inp inn outp outn ctrl foldp foldn vbp vbn vbpc vbnc vfold vsrc vdd vss
Xcore inp inn outp outn ctrl foldp foldn ncasp ncasn srcp srcn pcasp pcasn vbp vbn vdd vss ota_core
Xauxfp vfold foldp ncasp vbp vbn vbnc vbpc vdd vss aux_p
Xauxfn vfold foldn ncasn vbp vbn vbnc vbpc vdd vss aux_p
Xauxsp vsrc srcp pcasp vbp vbn vbpc vdd vss aux_n
Xauxsn vsrc srcn pcasn vbp vbn vbpc vdd vss aux_n
.ends ota
