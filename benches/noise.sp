kethold noise estimate: sampled noise on Cs and hold-phase output noise from .noise
.include ../cells/ota.sp
.include ../cells/bias.sp
.include ../cells/trim_dac.sp
.include ../cells/comparator.sp

* .noise needs a DC operating point, which a bootstrapped switch does not have, because its gate charge sits on
* a floating capacitor. Here each closed switch is its main device pair with the gate held at the source
* level plus vdd by a noiseless bench source, and each open switch is left out. The CMFB is its two fixed
* capacitors, with ctrl set at DC by a servo through 1 GH that is open at every frequency of the analysis.
* The summing nodes have no DC path in hold either. Each is tied through a noiseless 1 Tohm to a bench
* source at vcmi, moved by a differential servo on the outputs that is rolled off below 1 mHz.

* supply and bias, trim at code 31 with the half step on, a zero of trim
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias itrim vocm vcmi vbctrl vbp vbn vbpc vbnc vfold vsrc vdd 0 bias
Vhigh high 0 {vdd}
Xtrim 0 high high high high high high 0 0 0 0 0 high 0 itrim foldp foldn vdd 0 trim_dac

* hold: Cs flipped onto the outputs
Xota sump sumn outp outn ctrl foldp foldn vbp vbn vbpc vbnc vfold vsrc vdd 0 ota
XCsp sump cinp sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
XCsn sumn cinn sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
Vgflipp gflipp outp {vdd}
Vgflipn gflipn outn {vdd}
Xflipp1 outp gflipp cinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xflipp2 outp gflipp cinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xflipn1 outn gflipn cinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xflipn2 outn gflipn cinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCcp ctrl outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCcn ctrl outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcompare outp outn 0 decision vdd 0 comparator
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* DC path of the summing nodes
Eerr err 0 outp outn 1
Rservo err sd 1 noisy=0
Cservo sd 0 1000
Epsump psump vcmi sd 0 500
Epsumn psumn vcmi sd 0 -500
Rpsump psump sump 1t noisy=0
Rpsumn psumn sumn 1t noisy=0

* common-mode servo for the DC point only
Ecm1 cmhalf 0 outp vocm 0.5
Ecm2 cmerr cmhalf outn vocm 0.5
Eservo servo vbctrl cmerr 0 100
Lservo servo ctrl 1e9

* sample: 50 ohm, the input switch, Cs and the bottom-plate switch into an OTA held in reset
Ecm drive 0 vocm 0 1
Vinp drive srcp dc 0 ac 1
Rinp srcp inp 50
Rinn drive inn 50
Vginp ginp inp {vdd}
Vginn ginn inn {vdd}
Xswinp1 inp ginp scinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswinp2 inp ginp scinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswinn1 inn ginn scinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswinn2 inn ginn scinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCssp ssump scinp sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
XCssn ssumn scinn sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
Xmep ssump vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmen ssumn vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xotas ssump ssumn soutp soutn sctrl sfoldp sfoldn vbp vbn vbpc vbnc vfold vsrc vdd 0 ota
Vgreset greset soutp {vdd}
Xresetp soutp greset soutn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xresetn soutp greset soutn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsloadp soutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xsloadn soutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* differential voltage across the two Cs, a noiseless probe
Esidep sidep 0 scinp ssump 1
Esampled sampled sidep scinn ssumn -1

Escm1 scmhalf 0 soutp vocm 0.5
Escm2 scmerr scmhalf soutn vocm 0.5
Esservo sservo vbctrl scmerr 0 100
Lsservo sservo sctrl 1e9

.control
* DC levels of the hold circuit, to hold against a clocked transient's
op
let sum_op = (v(sump)+v(sumn))/2
let ocm_op = (v(outp)+v(outn))/2
let vod_op_mv = 1000*(v(outp)-v(outn))
let ctrl_op = v(ctrl)
let fold_op = v(foldp)
let tail_op = v(xota.xcore.tail)
let ncas_op = v(xota.ncasp)
let pcas_op = v(xota.pcasp)
let src_op = v(xota.srcp)
let vocm_op = v(vocm)
let vcmi_op = v(vcmi)
print sum_op vcmi_op ocm_op vocm_op vod_op_mv ctrl_op fold_op tail_op ncas_op pcas_op src_op

* noise counted from 1 kHz, 1/f included
noise v(sampled) Vinp dec 20 1k 20G 1
setplot noise2
print all > noise_sample.txt
noise v(outp,outn) Vinp dec 20 1k 20G 1
setplot noise4
print all > noise_hold.txt
.endc
.end
