OTA DC gain over the output swing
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
* Its target is not vocm but the running output common mode of the channel below, which the clocked
* CMFB puts a few mV off vocm. At the ends of the swing the core cascodes set the gain, and at 85 C
* and 1.62 V each mV of common mode moves it by 0.02 to 0.04 dB, one way on slow devices and the
* other on fast ones, so neither vocm nor a fixed offset is the worse case.
Vcmrun cmref vocm dc 0
Ecm1 cm cmh outp cmref 0.5
Ecm2 cmh 0 outn cmref 0.5
Rcm cm cmf 1
Ccm cmf 0 1000
Ectrl ctrl vbctrl cmf 0 100

* channel in hold with the clocked CMFB, as in the common-mode loop bench, for the running common mode
* It has a bias and trim DAC of its own, so the amplifier above keeps its operating point.
Ichbias vdd chibias 10u
Xchbias chibias chitrim chvocm chvcmi chvbctrl chvbp chvbn chvbpc chvbnc chvfold chvsrc vdd 0 bias
Xchtrim 0 trimhigh trimhigh trimhigh trimhigh trimhigh trimhigh 0 0 0 0 0 trimhigh 0 chitrim chfoldp chfoldn vdd 0 trim_dac
Echin chdrive 0 chvocm 0 1
Rchinp chdrive chvinp 50
Rchinn chdrive chvinn 50
Xchota chinp chinn choutp choutn chctrl chfoldp chfoldn chvbp chvbn chvbpc chvbnc chvfold chvsrc vdd 0 ota
Xchsp chvinp choutp chinp s1 s1b s1e s2 s2b chvcmi vdd 0 sampler
Xchsn chvinn choutn chinn s1 s1b s1e s2 s2b chvcmi vdd 0 sampler
Xchcmfb choutp choutn chctrl chvocm chvbctrl cm1 cm1b cm2 cm2b vdd 0 cmfb
XCchloadp choutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCchloadn choutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* three sample and hold cycles, then hold from 250 ns with the CMFB clocked at 10 MHz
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
Vcm1 cm1x 0 dc 0 pulse(0 {vdd} 1.5n 0.2n 0.2n 48.1n 100n)
Vcm1b cm1bx 0 dc {vdd} pulse({vdd} 0 1.5n 0.2n 0.2n 48.1n 100n)
Vcm2 cm2x 0 dc {vdd} pulse({vdd} 0 0.3n 0.2n 0.2n 50.5n 100n)
Vcm2b cm2bx 0 dc 0 pulse(0 {vdd} 0.3n 0.2n 0.2n 50.5n 100n)
Rcm1 cm1x cm1 50
Rcm1b cm1bx cm1b 50
Rcm2 cm2x cm2 50
Rcm2b cm2bx cm2b 50

* DC pins of the channel for its operating point, as in the common-mode loop bench
Echcm1 chcm chcmh choutp chvocm 0.5
Echcm2 chcmh 0 choutn chvocm 0.5
Rchcm chcm chcmf 1
Cchcm chcmf 0 1000
Echctl chpctl chvbctrl chcmf 0 100
Rchctl chpctl chctrl 10g
Echpsp chpsp 0 chvcmi 0 1
Rchpsp chpsp chinp 1t
Echpsn chpsn 0 chvcmi 0 1
Rchpsn chpsn chinn 1t
Echpgp chpgp0 0 choutp 0 1
Vchpgp chpgp0 chpgp dc {-0.88*vdd}
Rchpgp chpgp xchsp.xflip.g 1t
Echpgn chpgn0 0 choutn 0 1
Vchpgn chpgn0 chpgn dc {-0.88*vdd}
Rchpgn chpgn xchsn.xflip.g 1t

.option klu

.control
save outp outn inp inn choutp choutn chvocm
let gains = vector(3)
let targets = vector(3)
let targets[0] = 0
let targets[1] = 0.6
let targets[2] = -0.6
let k = 0

* running common mode against vocm, then the gain servoed to it
* The window is that of the common-mode loop bench, because at ff, 85 C and 1.62 V the common mode
* still rises by 0.2 mV after 2 us. The 0.2 ns step ceiling moves the result by under 0.02 mV
* against 0.1 ns. A failed measure keeps its old value, so each starts from one it cannot return.
tran 0.2n 3.08u
let chocm = (v(choutp) + v(choutn))/2
let ocm_run = 1e9
let vocm_run = 1e9
meas tran ocm_run avg chocm from=2.5u to=3.0u
meas tran vocm_run avg v(chvocm) from=2.5u to=3.0u
if (ocm_run = 1e9) | (vocm_run = 1e9)
  echo stopped: no running common mode from the transient
  quit
end
let ocm_shift_mv = 1000*(ocm_run - vocm_run)
print ocm_shift_mv
alter Vcmrun dc = ocm_run - vocm_run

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
.endc
.end
