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
* The clocked CMFB runs the outputs 5 to 17 mV above vocm (cm_loop prints ocm_run against vocm_avg at
* every corner and crossing), and at 85 C and 1.62 V a higher common mode costs gain at the top of the
* swing. The gain is taken as the least over vocm, vocm + 10 mV and vocm + 20 mV, which holds the running
* common mode wherever it lies in that band.
Ecmref cmref0 0 vocm 0 1
Vcmshift cmref cmref0 dc 0
Ecm1 cm cmh outp cmref 0.5
Ecm2 cmh 0 outn cmref 0.5
Rcm cm cmf 1
Ccm cmf 0 1000
Ectrl ctrl vbctrl cmf 0 100

.control
save outp outn inp inn
let gains = vector(9)
let targets = vector(3)
let targets[0] = 0
let targets[1] = 0.6
let targets[2] = -0.6
let shifts = vector(3)
let shifts[0] = 0
let shifts[1] = 0.01
let shifts[2] = 0.02
let n = 0
let j = 0
while j < 3
  alter Vcmshift dc = shifts[j]
  let k = 0
  while k < 3
    alter Vtarget dc = targets[k]
    ac lin 1 1 1
    let gains[n] = db(v(outp,outn)/v(inp,inn))
    let vodk = targets[k]
    let cmk = shifts[j]
    let gaink = gains[n]
    echo vod $&vodk cm_shift $&cmk gain $&gaink
    let k = k + 1
    let n = n + 1
  end
  let j = j + 1
end
let gain_db = vecmin(gains)
print gain_db
.endc
.end
