OTA DC gain over the output swing
.include ../cells/ota_core.sp
.include ../cells/aux_p.sp
.include ../cells/aux_n.sp
.include ../cells/ota.sp
.include ../cells/bias.sp
.include ../cells/trim_dac.sp

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias itrim vocm vcmi vbctrl vbp vbn vbpc vbnc vfold vsrc vdd 0 bias

* trim DAC at code 31 with the half step on, a zero of trim
Vtrimhigh trimhigh 0 {vdd}
Xtrim 0 trimhigh trimhigh trimhigh trimhigh trimhigh trimhigh 0 0 0 0 0 trimhigh 0 itrim foldp foldn vdd 0 trim_dac

* amplifier and its 1 pF loads
Xota inp inn outp outn ctrl foldp foldn vbp vbn vbpc vbnc vfold vsrc vdd 0 ota
XCloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* differential servo
* The servo sets the differential output at DC and is rolled off below 1 mHz.
* The gain is taken as the ratio of output to input voltage, so the servo does not enter it.
Eerr err 0 outp outn 1
Vtarget err errt dc 0
Rservo errt sd 1
Cservo sd 0 1000
Einp inp acp sd 0 500
Vacp acp vcmi dc 0 ac 0.5
Einn inn acn sd 0 -500
Vacn acn vcmi dc 0 ac -0.5

* common-mode servo on ctrl, standing in for the CMFB
Ecm1 cm cmh outp vocm 0.5
Ecm2 cmh 0 outn vocm 0.5
Rcm cm cmf 1
Ccm cmf 0 1000
Ectrl ctrl vbctrl cmf 0 100

.control
save outp outn inp inn ctrl vbctrl vocm vcmi vfold foldp vsrc vbpc vbnc
let gains = vector(3)
let targets = vector(3)
let targets[0] = 0
let targets[1] = 0.6
let targets[2] = -0.6
let k = 0
while k < 3
  alter Vtarget dc = targets[k]
  ac lin 1 1 1
  let gains[k] = db(v(outp,outn)/v(inp,inn))
  let vodk = targets[k]
  let gaink = gains[k]
  echo vod $&vodk gain $&gaink
  let k = k + 1
end
let gain_db = vecmin(gains)
print gain_db

* headroom at the nominal point
alter Vtarget dc = 0
op
let headroom = 10
foreach dev xota.xcore.xmtail1 xota.xcore.xminp1 xota.xcore.xminp2 xota.xcore.xminp3 xota.xcore.xminp4 xota.xcore.xminn1 xota.xcore.xminn2 xota.xcore.xminn3 xota.xcore.xminn4 xota.xcore.xmpcasp xota.xcore.xmpcasn xota.xcore.xmsrcp1 xota.xcore.xmsrcn1 xota.xauxfp.xmtail xota.xauxfp.xmin1 xota.xauxfp.xmin2 xota.xauxfp.xmtopa xota.xauxfp.xmtopb xota.xauxfp.xmpcasa xota.xauxfp.xmpcasb xota.xauxfn.xmtail xota.xauxfn.xmin1 xota.xauxfn.xmin2 xota.xauxfn.xmtopa xota.xauxfn.xmtopb xota.xauxfn.xmpcasa xota.xauxfn.xmpcasb xota.xauxsp.xmtopa xota.xauxsp.xmtopb xota.xauxsp.xmpcasa xota.xauxsp.xmpcasb xota.xauxsn.xmtopa xota.xauxsn.xmtopb xota.xauxsn.xmpcasa xota.xauxsn.xmpcasb
  let vds = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let hr = vds - vdsat
  let id = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[id])
  if hr < 0.08
    echo $dev vds $&vds vdsat $&vdsat id $&id
  end
  if hr < headroom
    let headroom = hr
  end
end
foreach dev xota.xcore.xmsinkp1 xota.xcore.xmsinkn1 xota.xcore.xmncasp xota.xcore.xmncasn xota.xauxfp.xmsinka xota.xauxfp.xmsinkb xota.xauxfp.xmncasa xota.xauxfp.xmncasb xota.xauxfn.xmsinka xota.xauxfn.xmsinkb xota.xauxfn.xmncasa xota.xauxfn.xmncasb xota.xauxsp.xmtail xota.xauxsp.xmin1 xota.xauxsp.xmin2 xota.xauxsp.xmbota xota.xauxsp.xmbotb xota.xauxsn.xmtail xota.xauxsn.xmin1 xota.xauxsn.xmin2 xota.xauxsn.xmbota xota.xauxsn.xmbotb
  let vds = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let hr = vds - vdsat
  let id = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[id])
  if hr < 0.08
    echo $dev vds $&vds vdsat $&vdsat id $&id
  end
  if hr < headroom
    let headroom = hr
  end
end
let headroom_mv = 1000*headroom
print headroom_mv
print v(outp) v(outn) v(ctrl) v(vbctrl) v(vocm) v(vcmi) v(vfold) v(foldp) v(vsrc) v(vbpc) v(vbnc)
.endc
.end
