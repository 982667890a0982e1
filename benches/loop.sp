Hold-loop gain of the flip-around channel, differential
.include ../cells/ota_core.sp
.include ../cells/aux_p.sp
.include ../cells/aux_n.sp
.include ../cells/ota.sp
.include ../cells/bias.sp
.include ../cells/trim_dac.sp
.include ../cells/bootstrap.sp
.include ../cells/sampler.sp
.include ../cells/cmfb.sp

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias itrim vocm vcmi vbctrl vbp vbn vbpc vbnc vfold vsrc vdd 0 bias

* trim DAC at code 31 with the half step on, a zero of trim
Vtrimhigh trimhigh 0 {vdd}
Xtrim 0 trimhigh trimhigh trimhigh trimhigh trimhigh trimhigh 0 0 0 0 0 trimhigh 0 itrim foldp foldn vdd 0 trim_dac

* inputs at the common mode through 50 ohm
Ein drive 0 vocm 0 1
Rinp drive vinp 50
Rinn drive vinn 50

* three sample and hold cycles, so every bootstrap has charged, then hold from 250 ns
* Each source starts at its DC value, the hold state used by .ac.
Vs1 s1x 0 dc 0 pwl(0 0 1.5n 0 1.7n {vdd} 48.8n {vdd} 49n 0 101.5n 0 101.7n {vdd} 148.8n {vdd} 149n 0 201.5n 0 201.7n {vdd} 248.8n {vdd} 249n 0)
Vs1b s1bx 0 dc {vdd} pwl(0 {vdd} 1.5n {vdd} 1.7n 0 48.8n 0 49n {vdd} 101.5n {vdd} 101.7n 0 148.8n 0 149n {vdd} 201.5n {vdd} 201.7n 0 248.8n 0 249n {vdd})
Vs1e s1ex 0 dc 0 pwl(0 0 1.5n 0 1.7n {vdd} 48.3n {vdd} 48.5n 0 101.5n 0 101.7n {vdd} 148.3n {vdd} 148.5n 0 201.5n 0 201.7n {vdd} 248.3n {vdd} 248.5n 0)
Vs2 s2x 0 dc {vdd} pwl(0 {vdd} 0.3n {vdd} 0.5n 0 50n 0 50.2n {vdd} 100.3n {vdd} 100.5n 0 150n 0 150.2n {vdd} 200.3n {vdd} 200.5n 0 250n 0 250.2n {vdd})
Vs2b s2bx 0 dc 0 pwl(0 0 0.3n 0 0.5n {vdd} 50n {vdd} 50.2n 0 100.3n 0 100.5n {vdd} 150n {vdd} 150.2n 0 200.3n 0 200.5n {vdd} 250n {vdd} 250.2n 0)
Rs1 s1x s1 50
Rs1b s1bx s1b 50
Rs1e s1ex s1e 50
Rs2 s2x s2 50
Rs2b s2bx s2b 50

* CMFB phases at 10 MHz, cm2 high in hold
Vcm1 cm1x 0 dc 0 pulse(0 {vdd} 1.5n 0.2n 0.2n 48.1n 100n)
Vcm1b cm1bx 0 dc {vdd} pulse({vdd} 0 1.5n 0.2n 0.2n 48.1n 100n)
Vcm2 cm2x 0 dc {vdd} pulse({vdd} 0 0.3n 0.2n 0.2n 50.5n 100n)
Vcm2b cm2bx 0 dc 0 pulse(0 {vdd} 0.3n 0.2n 0.2n 50.5n 100n)
Rcm1 cm1x cm1 50
Rcm1b cm1bx cm1b 50
Rcm2 cm2x cm2 50
Rcm2b cm2bx cm2b 50

* channel in hold: OTA as its core and four boost amplifiers, samplers, CMFB and 1 pF loads
Xcore inp inn outpa outna ctrl foldp foldn ncasp ncasn srcp srcn pcasp pcasn vbp vbn vdd 0 ota_core
Xauxfp vfold foldp ncaspa vbp vbn vbnc vbpc vdd 0 aux_p
Xauxfn vfold foldn ncasn vbp vbn vbnc vbpc vdd 0 aux_p
Xauxsp vsrc srcp pcaspa vbp vbn vbpc vdd 0 aux_n
Xauxsn vsrc srcn pcasn vbp vbn vbpc vdd 0 aux_n
XCx outpa outna sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ the OTA's noise-limiting capacitor of cells/ota.sp, which this unrolled OTA must carry too
Xsp vinp outp inp s1 s1b s1e s2 s2b vcmi vdd 0 sampler
Xsn vinn outn inn s1 s1b s1e s2 s2b vcmi vdd 0 sampler
Xcmfb outp outn ctrl vocm vbctrl cm1 cm1b cm2 cm2b vdd 0 cmfb
XCloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* differential loop probe between the OTA outputs and their loads
Vinjp outp outpa dc 0 ac 0
Iinjp 0 outp dc 0 ac 0
Vinjn outn outna dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* boost-loop probes: voltage in series from the aux output to the cascode gate, current into the gate
Vinjf ncasp ncaspa dc 0 ac 0
Iinjf 0 ncasp dc 0 ac 0
Vinjs pcasp pcaspa dc 0 ac 0
Iinjs 0 pcasp dc 0 ac 0

* folding-node pole: the cascode gates are pinned to their transient levels once the resistors are
* lowered, which takes the boost away, and a differential test current into the folding nodes is
* followed to the output probes with the OTA inputs pinned as well, so the hold loop is open
Vgncp gncp 0 dc 0
Rgncp gncp ncasp 1t
Vgncn gncn 0 dc 0
Rgncn gncn ncasn 1t
Vgpcp gpcp 0 dc 0
Rgpcp gpcp pcasp 1t
Vgpcn gpcn 0 dc 0
Rgpcn gpcn pcasn 1t
Ifoldp 0 foldp dc 0 ac 0
Ifoldn 0 foldn dc 0 ac 0

* PMOS cascode source pole, the same way with the test current into srcp and srcn
Isrcp 0 srcp dc 0 ac 0
Isrcn 0 srcn dc 0 ac 0

* DC pins for .ac
* The OTA inputs and the boosted flip gates have no DC path in hold, and at 85 C junction
* and subthreshold leakage moves them far from their transient values in a plain .op. Each
* is tied through 1 Tohm during the transient to a bench source that follows its node, and
* before .ac the source is set to the node's final transient value and the resistor is
* lowered (100 Mohm on the inputs, 10 Mohm on the gates, both open well below 1 MHz).
* ctrl has no DC path either, and a pinned value would put the output common mode at a
* rail through the loop's DC gain, so its 10 Gohm goes to a bench servo on the output
* common mode, rolled off below 1 mHz.
Ecm1 cmsense cmhalf outp vocm 0.5
Ecm2 cmhalf 0 outn vocm 0.5
Rcmf cmsense cmf 1
Ccmf cmf 0 1000
Epctl pctl vbctrl cmf 0 100
Rpctl pctl ctrl 10g
Epsp psp0 0 vcmi 0 1
Vpsp psp0 psp dc 0
Rpsp psp inp 1t
Epsn psn0 0 vcmi 0 1
Vpsn psn0 psn dc 0
Rpsn psn inn 1t
Epgp pgp0 0 outp 0 1
Vpgp pgp0 pgp dc {-0.88*vdd}
Rpgp pgp xsp.xflip.g 1t
Epgn pgn0 0 outn 0 1
Vpgn pgn0 pgn dc {-0.88*vdd}
Rpgn pgn xsn.xflip.g 1t

.control
save vdd outp outn outpa outna ctrl vocm vbctrl inp inn vcmi xsp.xflip.g xsn.xflip.g Vinjp#branch Vinjn#branch
+ ncasp ncaspa ncasn pcasp pcaspa pcasn foldp foldn Vinjf#branch Vinjs#branch

* settle the SC-CMFB
* A 0.5 ns step ceiling instead of the 0.1 ns that tran's step gave by default runs in a quarter of the time and
* gives the same margin, crossover and boost window (doc/notes/ci-time.md).
tran 0.1n 3.08u 0 0.5n
let gpv = v(xsp.xflip.g) - v(outp)
let gnv = v(xsn.xflip.g) - v(outn)

* A failed measure keeps its old value, so each starts from one it cannot return, and the
* deck stops without figures if that value is still there.
set levels = ( inp_end inn_end vcmi_end gp_end gn_end ncasp_end ncasn_end pcasp_end pcasn_end )
foreach level $levels
  let $level = 1e9
end
meas tran inp_end avg v(inp) from=3.05u to=3.08u
meas tran inn_end avg v(inn) from=3.05u to=3.08u
meas tran vcmi_end avg v(vcmi) from=3.05u to=3.08u
meas tran gp_end avg gpv from=3.05u to=3.08u
meas tran gn_end avg gnv from=3.05u to=3.08u
meas tran ncasp_end avg v(ncasp) from=3.05u to=3.08u
meas tran ncasn_end avg v(ncasn) from=3.05u to=3.08u
meas tran pcasp_end avg v(pcasp) from=3.05u to=3.08u
meas tran pcasn_end avg v(pcasn) from=3.05u to=3.08u
foreach level $levels
  if $level = 1e9
    echo stopped: no hold-state level $level from the transient
    quit
  end
end
set ncasp_v = "$&ncasp_end"
set ncasn_v = "$&ncasn_end"
set pcasp_v = "$&pcasp_end"
set pcasn_v = "$&pcasn_end"

* hold-state DC from the transient
let dsp = inp_end - vcmi_end
let dsn = inn_end - vcmi_end
alter Vpsp dc = -dsp
alter Vpsn dc = -dsn
alter Vpgp dc = -gp_end
alter Vpgn dc = -gn_end
alter Rpsp = 100meg
alter Rpsn = 100meg
alter Rpgp = 10meg
alter Rpgn = 10meg

* differential double injection at the outputs
alter @Vinjp[acmag] = 1
alter @Vinjn[acmag] = 1
alter @Vinjn[acphase] = 180
ac dec 40 1e5 1e10
alter @Vinjp[acmag] = 0
alter @Vinjn[acmag] = 0
alter @Iinjp[acmag] = 1
alter @Iinjn[acmag] = 1
alter @Iinjn[acphase] = 180
ac dec 40 1e5 1e10
let tv = -(ac1.v(outpa) - ac1.v(outna))/(ac1.v(outp) - ac1.v(outn))
let ia = ac2.i(Vinjp) - ac2.i(Vinjn)
let ti = ia/(2 - ia)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(t)
let tph = 180*cph(t)/pi
let dc_gain_db = db(tmag[0])
let fc = 0
let phc = 1e9
meas ac fc when tmag=1 fall=1
if fc = 0
  echo stopped: the hold loop has no unity-gain crossing below 10 GHz
  quit
end
meas ac phc find tph at=fc
if phc = 1e9
  echo stopped: no hold-loop phase at its crossover
  quit
end
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
print dc_gain_db fc_mhz pm_deg

* each analysis opens a new plot, so results are carried over in variables from here on
set fc_hold = "$&fc"

* boost loops in the hold state, each opened at its p-side probe
alter @Iinjp[acmag] = 0
alter @Iinjn[acmag] = 0
alter @Vinjf[acmag] = 1
ac dec 40 1e6 1e10
alter @Vinjf[acmag] = 0
alter @Iinjf[acmag] = 1
ac dec 40 1e6 1e10
alter @Iinjf[acmag] = 0
let tv = -ac3.v(ncaspa)/ac3.v(ncasp)
let ia = ac4.i(Vinjf)
let ti = ia/(1 - ia)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(t)
let fcaux = 0
meas ac fcaux when tmag=1 fall=1
if fcaux = 0
  echo stopped: the aux_p loop has no unity-gain crossing below 10 GHz
  quit
end
set fc_aux_p = "$&fcaux"

alter @Vinjs[acmag] = 1
ac dec 40 1e6 1e10
alter @Vinjs[acmag] = 0
alter @Iinjs[acmag] = 1
ac dec 40 1e6 1e10
alter @Iinjs[acmag] = 0
let tv = -ac5.v(pcaspa)/ac5.v(pcasp)
let ia = ac6.i(Vinjs)
let ti = ia/(1 - ia)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(t)
let fcaux = 0
meas ac fcaux when tmag=1 fall=1
if fcaux = 0
  echo stopped: the aux_n loop has no unity-gain crossing below 10 GHz
  quit
end
set fc_aux_n = "$&fcaux"

* folding-node pole with the boost taken away
alter Vgncp dc = $ncasp_v
alter Vgncn dc = $ncasn_v
alter Vgpcp dc = $pcasp_v
alter Vgpcn dc = $pcasn_v
alter Rgncp = 1
alter Rgncn = 1
alter Rgpcp = 1
alter Rgpcn = 1
alter Rpsp = 1
alter Rpsn = 1
alter @Ifoldp[acmag] = 1
alter @Ifoldn[acmag] = 1
alter @Ifoldn[acphase] = 180
ac dec 40 1e6 1e11
let hfold = abs(i(Vinjp) - i(Vinjn))/2
let hfold_ref = 0
let fold_pole = 0
meas ac hfold_ref find hfold at=10e6
let hfold_pole = hfold_ref/sqrt(2)
meas ac fold_pole when hfold=hfold_pole fall=1
if (hfold_ref = 0) | (fold_pole = 0)
  echo stopped: no folding-node pole below 100 GHz
  quit
end
set fold_pole = "$&fold_pole"

* source-node pole, same pins
alter @Ifoldp[acmag] = 0
alter @Ifoldn[acmag] = 0
alter @Isrcp[acmag] = 1
alter @Isrcn[acmag] = 1
alter @Isrcn[acphase] = 180
ac dec 40 1e6 1e11
let hsrc = abs(i(Vinjp) - i(Vinjn))/2
let hsrc_ref = 0
let srcp_pole = 0
meas ac hsrc_ref find hsrc at=10e6
let hsrc_pole = hsrc_ref/sqrt(2)
meas ac srcp_pole when hsrc=hsrc_pole fall=1
if (hsrc_ref = 0) | (srcp_pole = 0)
  echo stopped: no srcp pole below 100 GHz
  quit
end

* each crossover must lie above the hold loop's and below the pole of the node its loop holds
* aux_p holds the folding node and aux_n the PMOS cascode source. Above 1 means inside.
let fc_aux_p_mhz = $fc_aux_p/1e6
let fc_aux_n_mhz = $fc_aux_n/1e6
let fold_pole_mhz = $fold_pole/1e6
let srcp_pole_mhz = srcp_pole/1e6
let window_low = min($fc_aux_p, $fc_aux_n)/$fc_hold
let window_high = min($fold_pole/$fc_aux_p, srcp_pole/$fc_aux_n)
let boost_window = min(window_low, window_high)
print fc_aux_p_mhz fc_aux_n_mhz fold_pole_mhz srcp_pole_mhz window_low window_high boost_window

* hold-loop gain for the datasheet, from the plot of the second run
setplot ac2
set wr_singlescale
set wr_vecnames
wrdata loop.txt tmag tph
.endc
.end
