Common-mode loop gain through the SC-CMFB in hold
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

* channel in hold: OTA, samplers, CMFB and 1 pF loads
Xota inp inn outp outn ctrl foldp foldn vbp vbn vbpc vbnc vfold vsrc vdd 0 ota
Xsp vinp outp inp s1 s1b s1e s2 s2b vcmi vdd 0 sampler
Xsn vinn outn inn s1 s1b s1e s2 s2b vcmi vdd 0 sampler
Xcmfb outp outn ctrlc vocm vbctrl cm1 cm1b cm2 cm2b vdd 0 cmfb
XCloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* loop probe between the CMFB output and the source gates
Vinj ctrl ctrlc dc 0 ac 0
Iinj 0 ctrl dc 0 ac 0

* DC pins for .ac
* The OTA inputs and the boosted flip gates have no DC path in hold, and at 85 C junction
* and subthreshold leakage moves them far from their transient values in a plain .op. Each
* is tied through 1 Tohm during the transient to a bench source that follows its node, and
* before .ac the source is set to the node's final transient value and the resistor is
* lowered (100 Mohm on the inputs, 10 Mohm on the gates, both open well below 1 MHz).
* ctrl has no DC path either, and a pinned value would put the output common mode at a
* rail through the loop's DC gain, so its 10 Gohm goes to a bench servo on the output
* common mode, rolled off below 1 mHz. Its target is vocm for .ac and the running output common
* mode of the transient for the headroom.
Ecmref cmref0 0 vocm 0 1
Vcmshift cmref0 cmref dc 0
Ecm1 cmsense cmhalf outp cmref 0.5
Ecm2 cmhalf 0 outn cmref 0.5
Rcmf cmsense cmf 1
Ccmf cmf 0 1000
Epctl pctl vbctrl cmf 0 100
Rpctl pctl ctrlc 10g
Epsp pspx 0 vcmi 0 1
Eservp psp0 pspx sd 0 500
Vpsp psp0 psp dc 0
Rpsp psp inp 1t
Epsn psnx 0 vcmi 0 1
Eservn psn0 psnx sd 0 -500
Vpsn psn0 psn dc 0
Rpsn psn inn 1t
* With mismatch the OTA's offset times its DC gain would move the outputs of the DC solution far from
* the transient's, so a differential servo on the input pins holds the outputs at the transient's final
* differential level. It is rolled off below 1 mHz and acts only once the pins are lowered to 100 Mohm.
Eerr err 0 outp outn 1
Vvod err errt dc 0
Rserv errt sd 1
Cserv sd 0 1000
Epgp pgp0 0 outp 0 1
Vpgp pgp0 pgp dc {-0.88*vdd}
Rpgp pgp xsp.xflip.g 1t
Epgn pgn0 0 outn 0 1
Vpgn pgn0 pgn dc {-0.88*vdd}
Rpgn pgn xsn.xflip.g 1t

* replica probes of the core devices
* Each is a bench device of the core device's size whose terminals follow the core's nets through
* noiseless bench sources, so Vds and Vdsat are read without naming a device inside the core,
* whose devices are renumbered in the extracted netlist.
Eprvdd prvdd 0 vdd 0 1
Eprtail prtail 0 xota.xcore.tail 0 1
Eprinp prinp 0 inp 0 1
Eprinn prinn 0 inn 0 1
Eprfoldp prfoldp 0 foldp 0 1
Eprfoldn prfoldn 0 foldn 0 1
Eprvbp prvbp 0 vbp 0 1
Eprvbn prvbn 0 vbn 0 1
Eproutp proutp 0 outp 0 1
Eproutn proutn 0 outn 0 1
Eprncasp prncasp 0 xota.ncasp 0 1
Eprncasn prncasn 0 xota.ncasn 0 1
Eprpcasp prpcasp 0 xota.pcasp 0 1
Eprpcasn prpcasn 0 xota.pcasn 0 1
Eprsrcp prsrcp 0 xota.srcp 0 1
Eprsrcn prsrcn 0 xota.srcn 0 1
Eprctrl prctrl 0 ctrl 0 1
Xprtail prtail prvbp prvdd prvdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xprinp prfoldp prinp prtail prtail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xprinn prfoldn prinn prtail prtail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xprsinkp prfoldp prvbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprsinkn prfoldn prvbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprncasp proutp prncasp prfoldp 0 sky130_fd_pr__nfet_01v8 W=36 L=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58
Xprncasn proutn prncasn prfoldn 0 sky130_fd_pr__nfet_01v8 W=36 L=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58
Xprpcasp proutp prpcasp prsrcp prsrcp sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xprpcasn proutn prpcasn prsrcn prsrcn sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xprsrcp prsrcp prctrl prvdd prvdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xprsrcn prsrcn prctrl prvdd prvdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

.control
save vdd outp outn ctrl ctrlc vocm vbctrl inp inn vcmi foldp xota.ncasp xota.srcp xota.pcasp xota.xcore.tail xsp.xflip.g xsn.xflip.g Vinj#branch

* settle the SC-CMFB
* A 0.5 ns step ceiling instead of the 0.1 ns that tran's step gave by default runs in a quarter of the time and
* moves the running common mode by under 0.02 mV and the headroom and margin by nothing (doc/notes/ci-time.md).
tran 0.1n 3.08u 0 0.5n
let ocmv = (v(outp)+v(outn))/2
let gpv = v(xsp.xflip.g) - v(outp)
let gnv = v(xsn.xflip.g) - v(outn)
meas tran ocm avg ocmv from=2.5u to=3.0u
meas tran vocm_avg avg v(vocm) from=2.5u to=3.0u
meas tran vocm_ref find v(vocm) at=3.0u
meas tran vdd_avg avg v(vdd) from=2.5u to=3.0u
meas tran ctl_end avg v(ctrlc) from=3.05u to=3.08u
meas tran vbctrl_end avg v(vbctrl) from=3.05u to=3.08u
meas tran inp_end avg v(inp) from=3.05u to=3.08u
meas tran inn_end avg v(inn) from=3.05u to=3.08u
let vodv = v(outp) - v(outn)
meas tran vod_end avg vodv from=3.05u to=3.08u
meas tran vcmi_end avg v(vcmi) from=3.05u to=3.08u
meas tran gp_end avg gpv from=3.05u to=3.08u
meas tran gn_end avg gnv from=3.05u to=3.08u
let ocm_error_mv = 1000*abs(ocm - vdd_avg/2)
let vocm_error_mv = 1000*abs(vocm_avg - vdd_avg/2)
let vocm_refresh_error_mv = 1000*abs(vocm_ref - vdd_avg/2)
print ocm_error_mv vocm_error_mv vocm_refresh_error_mv ctl_end vbctrl_end

* hold-state DC from the transient
let dsp = inp_end - vcmi_end
let dsn = inn_end - vcmi_end
alter Vpsp dc = -dsp
alter Vpsn dc = -dsn
alter Vvod dc = vod_end
alter Vpgp dc = -gp_end
alter Vpgn dc = -gn_end
alter Rpsp = 100meg
alter Rpsn = 100meg
alter Rpgp = 10meg
alter Rpgn = 10meg

* double injection at ctrl
alter @Vinj[acmag] = 1
ac dec 40 1e5 1e10
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 40 1e5 1e10
let tv = -ac1.v(ctrlc)/ac1.v(ctrl)
let ia = ac2.i(Vinj)
let ti = ia/(1 - ia)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(t)
let tph = 180*cph(t)/pi
let dc_gain_db = db(tmag[0])
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
print dc_gain_db fc_mhz pm_deg

* headroom in the hold state with the outputs at the running common mode
op
let vocm_dc = v(vocm)
alter Vcmshift dc = vocm_dc - tran1.ocm
op
let ocm_op = (v(outp)+v(outn))/2
let ocm_run = tran1.ocm
print ocm_op ocm_run
let headroom = 10
foreach dev xprtail xprinp xprinn xprpcasp xprpcasn xprsrcp xprsrcn xota.xauxfp.xmtail xota.xauxfp.xmin1 xota.xauxfp.xmin2 xota.xauxfp.xmtopa xota.xauxfp.xmtopb xota.xauxfp.xmpcasa xota.xauxfp.xmpcasb xota.xauxfn.xmtail xota.xauxfn.xmin1 xota.xauxfn.xmin2 xota.xauxfn.xmtopa xota.xauxfn.xmtopb xota.xauxfn.xmpcasa xota.xauxfn.xmpcasb xota.xauxsp.xmtopa xota.xauxsp.xmtopb xota.xauxsp.xmpcasa xota.xauxsp.xmpcasb xota.xauxsn.xmtopa xota.xauxsn.xmtopb xota.xauxsn.xmpcasa xota.xauxsn.xmpcasb
  let vds = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let hr = vds - vdsat
  if hr < 0.08
    echo $dev vds $&vds vdsat $&vdsat
  end
  if hr < headroom
    let headroom = hr
  end
end
foreach dev xprsinkp xprsinkn xprncasp xprncasn xota.xauxfp.xmsinka xota.xauxfp.xmsinkb xota.xauxfp.xmncasa xota.xauxfp.xmncasb xota.xauxfn.xmsinka xota.xauxfn.xmsinkb xota.xauxfn.xmncasa xota.xauxfn.xmncasb xota.xauxsp.xmtail xota.xauxsp.xmin1 xota.xauxsp.xmin2 xota.xauxsp.xmbota xota.xauxsp.xmbotb xota.xauxsn.xmtail xota.xauxsn.xmin1 xota.xauxsn.xmin2 xota.xauxsn.xmbota xota.xauxsn.xmbotb
  let vds = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let hr = vds - vdsat
  if hr < 0.08
    echo $dev vds $&vds vdsat $&vdsat
  end
  if hr < headroom
    let headroom = hr
  end
end
let headroom_mv = 1000*headroom
print headroom_mv
print v(outp) v(outn) v(inp) v(inn) v(ctrl) v(vocm) v(foldp) v(xota.ncasp) v(xota.srcp) v(xota.pcasp) v(xota.xcore.tail)
.endc
.end
