Gain-boost loop gain by double injection
.include ../cells/ota_core.sp
.include ../cells/aux_p.sp
.include ../cells/aux_n.sp
.include ../cells/bias.sp
.include ../cells/trim_dac.sp

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias itrim vocm vcmi vbctrl vbp vbn vbpc vbnc vfold vsrc vdd 0 bias

* trim DAC at code 31 with the half step on, a zero of trim
Vtrimhigh trimhigh 0 {vdd}
Xtrim 0 trimhigh trimhigh trimhigh trimhigh trimhigh trimhigh 0 0 0 0 0 trimhigh 0 itrim foldp foldn vdd 0 trim_dac

* amplifier with both p-side boost loops open at a probe
Xcore inp inn outp outn ctrl foldp foldn ncasp ncasn srcp srcn pcasp pcasn vbp vbn vdd 0 ota_core
Xauxfp vfold foldp ncaspa vbp vbn vbnc vbpc vdd 0 aux_p
Xauxfn vfold foldn ncasn vbp vbn vbnc vbpc vdd 0 aux_p
Xauxsp vsrc srcp pcaspa vbp vbn vbpc vdd 0 aux_n
Xauxsn vsrc srcn pcasn vbp vbn vbpc vdd 0 aux_n
XCloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* probes: voltage in series from the aux output to the cascode gate, current into the gate
Vinjf ncasp ncaspa dc 0 ac 0
Iinjf 0 ncasp dc 0 ac 0
Vinjs pcasp pcaspa dc 0 ac 0
Iinjs 0 pcasp dc 0 ac 0

* differential and common-mode servos, rolled off below 1 mHz
Eerr err 0 outp outn 1
Rservo err sd 1
Cservo sd 0 1000
Einp inp vcmi sd 0 500
Einn inn vcmi sd 0 -500
Ecm1 cm cmh outp vocm 0.5
Ecm2 cmh 0 outn vocm 0.5
Rcm cm cmf 1
Ccm cmf 0 1000
Ectrl ctrl vbctrl cmf 0 100

.control
save ncasp ncaspa pcasp pcaspa Vinjf#branch Vinjs#branch
let pms = vector(2)
let fcs = vector(2)
let k = 0
foreach probe f s
  alter @Vinj{$probe}[acmag] = 1
  ac dec 40 1e6 1e10
  alter @Vinj{$probe}[acmag] = 0
  alter @Iinj{$probe}[acmag] = 1
  ac dec 40 1e6 1e10
  alter @Iinj{$probe}[acmag] = 0
  if k = 0
    let tv = -ac1.v(ncaspa)/ac1.v(ncasp)
    let ia = ac2.i(Vinjf)
  else
    let tv = -ac3.v(pcaspa)/ac3.v(pcasp)
    let ia = ac4.i(Vinjs)
  end
  let ti = ia/(1 - ia)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = abs(t)
  let tph = 180*cph(t)/pi
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let pms[k] = 180 + phc
  let fcs[k] = fc
  let k = k + 1
end
let pm_aux_p_deg = pms[0]
let pm_aux_n_deg = pms[1]
let fc_aux_p_mhz = fcs[0]/1e6
let fc_aux_n_mhz = fcs[1]/1e6
print pm_aux_p_deg fc_aux_p_mhz pm_aux_n_deg fc_aux_n_mhz
let pm_deg = vecmin(pms)
print pm_deg
.endc
.end
