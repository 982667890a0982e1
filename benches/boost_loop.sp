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
XCx outp outn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ the OTA's noise-limiting capacitor of cells/ota.sp, which this unrolled OTA must carry too
XCloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* probes: voltage in series from the aux output to the cascode gate, current into the gate
Vinjf ncasp ncaspa dc 0 ac 0
Iinjf 0 ncasp dc 0 ac 0
Vinjs pcasp pcaspa dc 0 ac 0
Iinjs 0 pcasp dc 0 ac 0

* differential and common-mode servos, rolled off below 1 mHz
Eerr err 0 outp outn 1
Vtarget err errt dc 0
Rservo errt sd 1
Cservo sd 0 1000
Einp inp vcmi sd 0 500
Einn inn vcmi sd 0 -500
Ecm1 cm cmh outp vocm 0.5
Ecm2 cmh 0 outn vocm 0.5
Rcm cm cmf 1
Ccm cmf 0 1000
Ectrl ctrl vbctrl cmf 0 100

.control
save outp outn ncasp ncaspa pcasp pcaspa Vinjf#branch Vinjs#branch

* each loop at the middle and at both ends of the swing
* Only the p-side loops are opened, so vod = +0.6 V puts their PMOS cascode (aux_n loop) near the
* top of the swing and vod = -0.6 V their NMOS cascode (aux_p loop) near the bottom.
set auxes = ( aux_p aux_n )
set gates = ( ncasp pcasp )
let vods = vector(3)
let vods[1] = 0.6
let vods[2] = -0.6
let pm_deg = 1e9
let vod = 0
let k = 0
let n = 0
foreach swing mid pos neg
  alter Vtarget dc = vods[k]
  let vod = vods[k]
  let n = 0
  op
  let vod_op = v(outp) - v(outn)
  if abs(vod_op - vod) > 1e-3
    echo stopped: the servo left the outputs at vod = $&vod_op V against $&vod V
    quit
  end
  foreach probe f s
    let n = n + 1
    set aux = $auxes[$&n]
    set gate = $gates[$&n]

    alter @Vinj{$probe}[acmag] = 1
    ac dec 40 1e6 1e10
    alter @Vinj{$probe}[acmag] = 0
    let tv = -v({$gate}a)/v({$gate})
    set voltplot = $curplot
    alter @Iinj{$probe}[acmag] = 1
    ac dec 40 1e6 1e10
    alter @Iinj{$probe}[acmag] = 0
    let ia = i(Vinj{$probe})
    let ti = ia/(1 - ia)
    let t = ({$voltplot}.tv*ti - 1)/({$voltplot}.tv + ti + 2)
    let tmag = abs(t)
    let tph = 180*cph(t)/pi

    * A failed measure keeps its old value, so each starts from one it cannot return, and the
    * deck stops without a margin if that value is still there.
    let fc = 0
    let phc = 1e9
    meas ac fc when tmag=1 fall=1
    if fc = 0
      echo stopped: the $aux loop at vod = $&vod V has no unity-gain crossing below 10 GHz
      quit
    end
    meas ac phc find tph at=fc
    if phc = 1e9
      echo stopped: no loop phase at the $aux crossover, vod = $&vod V
      quit
    end
    let pm = 180 + phc
    let fc_mhz = fc/1e6
    echo pm_{$aux}_{$swing}_deg = $&pm
    echo fc_{$aux}_{$swing}_mhz = $&fc_mhz
    if pm < pm_deg
      let pm_deg = pm
    end
  end
  let k = k + 1
end
print pm_deg
.endc
.end
