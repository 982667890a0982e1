kethold noise estimate: charge sampled on Cs and hold-phase output noise from .noise
.include ../cells/ota.sp
.include ../cells/bias.sp
.include ../cells/trim_dac.sp
.include ../cells/comparator.sp

* The deck holds the channel twice, once in each phase, with the devices, sizes and wire loads of the sampler,
* the CMFB and the channel top level. .noise needs a DC operating point, which a bootstrapped switch does not
* have, because its gate charge sits on a floating capacitor. Each bootstrapped switch is therefore its main
* device pair only, and a closed one has its gate held at the input-side level plus vdd by a noiseless bench
* source. An open one has its gate at ground. The gate drivers inside the bootstrap cell only load the
* input side, which is the OTA output, vocm or the input pin, never a plate of Cs.

* supply and bias, trim at code 31 with the half step on, a zero of trim
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias itrim vocm vcmi vbctrl vbp vbn vbpc vbnc vfold vsrc vdd 0 bias
Vhigh high 0 {vdd}
Vitrim itrimd itrim 0
Xtrim 0 high high high high high high 0 0 0 0 0 high 0 itrimd foldp foldn vdd 0 trim_dac
Cwvcm vocm 0 10f
Cwvcmi vcmi 0 8f

* run temperature for the kT/C figure
Btemp temp 0 V=temper

* hold: Cs flipped onto the outputs
Xota sump sumn outp outn ctrl foldp foldn vbp vbn vbpc vbnc vfold vsrc vdd 0 ota
Cwfoldp foldp 0 4f
Cwfoldn foldn 0 4f

* sampling capacitors, twelve 0.2 pF units a side
XCs1p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs2p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs3p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs4p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs5p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs6p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs7p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs8p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs9p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs10p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs11p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs12p sump cinp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs1n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs2n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs3n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs4n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs5n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs6n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs7n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs8n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs9n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs10n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs11n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCs12n sumn cinn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* flip switches closed
Vgflipp gflipp outp {vdd}
Vgflipn gflipn outn {vdd}
Xswflipp1 outp gflipp cinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswflipp2 outp gflipp cinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswflipn1 outn gflipn cinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswflipn2 outn gflipn cinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input and bottom-plate switches open
Rhinp drive hinp 50
Rhinn drive hinn 50
Xswhinp1 hinp 0 cinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswhinp2 hinp 0 cinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswhinn1 hinn 0 cinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswhinn2 hinn 0 cinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswmep sump 0 vcmi 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswmen sumn 0 vcmi 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output reset open
Xswreset1 outp 0 outn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswreset2 outp 0 outn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CMFB in hold: refresh capacitors on vocm and vbctrl
XCcp ctrl outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCcn ctrl outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrp topp botp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCrn topn botn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
Xswoutp1 outp 0 botp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswoutp2 outp 0 botp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswoutn1 outn 0 botn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswoutn2 outn 0 botn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vgrefp grefp vocm {vdd}
Vgrefn grefn vocm {vdd}
Xswrefp1 vocm grefp botp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswrefp2 vocm grefp botp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswrefn1 vocm grefn botn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswrefn2 vocm grefn botn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswctlp ctrl 0 topp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswctln ctrl 0 topn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswbcp vbctrl vdd topp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswbcn vbctrl vdd topn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator and next-stage loads
Xcompare outp outn 0 decision vdd 0 comparator
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads of the sampler, CMFB and channel
Cwcinp cinp 0 43f
Cwcinn cinn 0 43f
Cwsump sump 0 7f $ 3 fF in the sampler, 4 fF on to the OTA input
Cwsumn sumn 0 7f
Cwoutp outp 0 15f
Cwoutn outn 0 15f
Cwctrl ctrl 0 8f
Cwtopp topp 0 1f
Cwtopn topn 0 1f
Cwbotp botp 0 2f
Cwbotn botn 0 2f

* DC path of the summing nodes
* The summing nodes have no DC path in hold. Each is tied through a noiseless 1 Tohm to a bench source, moved
* by a differential servo on the outputs and a common-mode servo to vcmi, both rolled off below 1 mHz. The
* open bottom-plate switch leaks about 80 fA at 27 C and 4 pA at 85 C, which through 1 Tohm alone would pull
* the summing nodes far below vcmi, so the common-mode servo has a gain of 1e4.
Eerr err 0 outp outn 1
Rservo err sd 1 noisy=0
Cservo sd 0 1000
Esum1 sumhalf 0 vcmi sump 0.5
Esum2 sumerr sumhalf vcmi sumn 0.5
Rsumservo sumerr sc 1 noisy=0
Csumservo sc 0 1000
Epsumcm psumcm vcmi sc 0 1e4
Epsump psump psumcm sd 0 500
Epsumn psumn psumcm sd 0 -500
Rpsump psump sump 1t noisy=0
Rpsumn psumn sumn 1t noisy=0

* common-mode servo for the DC point only
* ctrl floats in hold, so a servo sets it at DC through 1 GH, which is open at every frequency of the analysis.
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

* sampling capacitors, with a 0 V ammeter on each bank for the Cs measurement
XCss1p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss2p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss3p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss4p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss5p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss6p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss7p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss8p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss9p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss10p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss11p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss12p ssump scsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss1n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss2n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss3n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss4n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss5n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss6n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss7n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss8n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss9n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss10n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss11n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCss12n ssumn scsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Vcsp scsp scinp 0
Vcsn scsn scinn 0

* bottom-plate switches closed, with a 0 V ammeter on the vcmi side of each
Xswmesp ssump vdd smep 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswmesn ssumn vdd smen 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vmep smep vcmi 0
Vmen smen vcmi 0

* flip switches open
Xswflipsp1 soutp 0 scinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswflipsp2 soutp 0 scinp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswflipsn1 soutn 0 scinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswflipsn2 soutn 0 scinn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OTA in reset, with a trim DAC of its own at the same code and reference current
Xotas ssump ssumn soutp soutn sctrl sfoldp sfoldn vbp vbn vbpc vbnc vfold vsrc vdd 0 ota
Ftrims itrims 0 Vitrim 1
Xtrims 0 high high high high high high 0 0 0 0 0 high 0 itrims sfoldp sfoldn vdd 0 trim_dac
Cwsfoldp sfoldp 0 4f
Cwsfoldn sfoldn 0 4f
Vgreset greset soutp {vdd}
Xswresets1 soutp greset soutn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswresets2 soutp greset soutn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CMFB in sample: refresh capacitors across the fixed ones
XCcsp sctrl soutp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCcsn sctrl soutn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrsp stopp sbotp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCrsn stopn sbotn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
Vgsoutp gsoutp soutp {vdd}
Vgsoutn gsoutn soutn {vdd}
Xswoutsp1 soutp gsoutp sbotp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswoutsp2 soutp gsoutp sbotp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswoutsn1 soutn gsoutn sbotn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswoutsn2 soutn gsoutn sbotn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswrefsp1 vocm 0 sbotp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswrefsp2 vocm 0 sbotp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswrefsn1 vocm 0 sbotn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswrefsn2 vocm 0 sbotn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xswctlsp sctrl vdd stopp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswctlsn sctrl vdd stopn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswbcsp vbctrl 0 stopp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswbcsn vbctrl 0 stopn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator and next-stage loads
Xcompares soutp soutn 0 sdecision vdd 0 comparator
Xsloadp soutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xsloadn soutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads of the sampler, CMFB and channel
Cwscinp scinp 0 43f
Cwscinn scinn 0 43f
Cwssump ssump 0 7f $ as Cwsump
Cwssumn ssumn 0 7f
Cwsoutp soutp 0 15f
Cwsoutn soutn 0 15f
Cwsctrl sctrl 0 8f
Cwstopp stopp 0 1f
Cwstopn stopn 0 1f
Cwsbotp sbotp 0 2f
Cwsbotn sbotn 0 2f

* common-mode servo for the DC point only
Escm1 scmhalf 0 soutp vocm 0.5
Escm2 scmerr scmhalf soutn vocm 0.5
Esservo sservo vbctrl scmerr 0 100
Lsservo sservo sctrl 1e9

* differential test current into the summing nodes, on only for the capacitance run
Iprobep 0 ssump dc 0 ac 0
Iproben ssumn 0 dc 0 ac 0

* charge probe
* The charge left on a summing node when its bottom-plate switch opens is the charge that came through that
* switch. Both switch currents are copied into one capacitor set to Cs, so v(sampled) is the difference of the
* two frozen charges over Cs, as it appears at the output in hold.
Fsampledp 0 sampled Vmep 1
Fsampledn sampled 0 Vmen 1
Csampled sampled 0 1p
Rsampled sampled 0 1t noisy=0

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
let temp_c = v(temp)
print temp_c > noise_caps.txt

* Cs and the rest of the summing-node capacitance (Cb), per side in differential mode
alter iprobep acmag=1
alter iproben acmag=1
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let csp = imag(i(vcsp)/(v(ssump)-v(scinp)))/omega
let csn = imag(i(vcsn)/(v(ssumn)-v(scinn)))/omega
let cbp = imag((1-i(vcsp))/v(ssump))/omega
let cbn = imag((-1-i(vcsn))/v(ssumn))/omega
let cs_f = (csp+csn)/2
let cb_f = (cbp+cbn)/2
print cs_f cb_f >> noise_caps.txt
alter iprobep acmag=0
alter iproben acmag=0
alter csampled = cs_f

* noise counted from 1 kHz, 1/f included
* The sampled charge rolls off with one pole near 1 GHz, so its run goes on to 1 THz.
noise v(sampled) Vinp dec 20 1k 1t 1
setplot noise2
print all > noise_sample.txt
noise v(outp,outn) Vinp dec 20 1k 20G 1
setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise_hold_spectrum.txt onoise_spectrum
setplot noise4
print all > noise_hold.txt
.endc
.end
