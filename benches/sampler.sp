sampling path: switch resistance, phase timing and sampling instant
.include ../cells/bootstrap.sp
.include ../cells/sampler.sp
.include ../cells/clkgen.sp
.include ../cells/dbuf.sp

.param vcm = {vdd/2}
.param vcmi = 0.15
.param slope = 1e7
.param tfall = 255.1n

* supplies and references
Vdd vdd 0 {vdd}
Vcmi vcmi 0 {vcmi}
Vocm vocm 0 {vcm}

* clock and mode inputs through 50 ohm
Vclk clks 0 PULSE(0 {vdd} 5n 0.2n 0.2n 49.8n 100n)
Rclk clks clk 50
Vcal cals 0 0
Rcal cals cal 50
Vores oress 0 0
Rores oress ores 50

* phase generator
Xgen clk cal ores s1 s1b s1e s1eb s2 s2b rst rstb cm1 cm1b cm2 cm2b vdd 0 clkgen

* opposite ramps through 50 ohm, crossing at the third falling clock edge
Vinp inps 0 PWL(0 {vcm-0.3} {tfall-30n} {vcm-0.3} {tfall+30n} {vcm+0.3})
Vinn inns 0 PWL(0 {vcm+0.3} {tfall-30n} {vcm+0.3} {tfall+30n} {vcm-0.3})
Rinp inps inp 50
Rinn inns inn 50

* both sides with their loads
Xsp inp outp sump s1 s1b s1e s2 s2b vcmi vdd 0 sampler
Xsn inn outn sumn s1 s1b s1e s2 s2b vcmi vdd 0 sampler
* The OTA's input in the sampling phase is about 0.1 pF: in the whole channel the sum nodes follow the top
* plates by 0.909 at tt, and these stand-ins give the same ratio here.
XCotap sump 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCotan sumn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Rbiasp outp vocm 100k
Rbiasn outn vocm 100k
Xrst outp outn rst rstb vdd 0 bootstrap

* the channel's wire loads on the phases, sum nodes and outputs, which move the sampling instant
Cws1 s1 0 10f
Cws2 s2 0 8f
Cws1e s1e 0 6f
Cwrst rst 0 4f
Cwcm1 cm1 0 6f
Cwcm2 cm2 0 6f
Cwsump sump 0 4f
Cwsumn sumn 0 4f
Cwoutp outp 0 15f
Cwoutn outn 0 15f

* the CMFB switches as load on cm1 and cm2
Xcm1p outp cr1p cm1 cm1b vdd 0 bootstrap
Xcm1n outn cr1n cm1 cm1b vdd 0 bootstrap
Xcm2p vocm cr2p cm2 cm2b vdd 0 bootstrap
Xcm2n vocm cr2n cm2 cm2b vdd 0 bootstrap
XCr1p cr1p 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCr1n cr1n 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCr2p cr2p 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCr2n cr2n 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* switch resistance, each switch on and carrying about 100 uA
Vron ronclks 0 PULSE(0 {vdd} 5n 0.2n 0.2n 49.8n 100n)
Rron ronclks ronclk 50
Xbuf ronclk on onb vdd 0 dbuf
V040 a040 0 0.40
V051 a051 0 0.51
V081 a081 0 0.81
V111 a111 0 1.11
V120 a120 0 1.20
X040 a040 b040 on onb vdd 0 bootstrap
X051 a051 b051 on onb vdd 0 bootstrap
X081 a081 b081 on onb vdd 0 bootstrap
X111 a111 b111 on onb vdd 0 bootstrap
X120 a120 b120 on onb vdd 0 bootstrap
R040 b040 c040 1k
R051 b051 c051 1k
R081 b081 c081 1k
R111 b111 c111 1k
R120 b120 c120 1k
V040r c040 0 0.30
V051r c051 0 0.41
V081r c081 0 0.71
V111r c111 0 1.01
V120r c120 0 1.10
Xse a081 a081 sume on onb on 0 vdd vcmi vdd 0 sampler
Rse sume sumr 1k
Vser sumr 0 {vcmi+0.1}

.save v(clk) v(s1) v(s1e) v(s2) v(cm1) v(cm2) v(rst) v(inp) v(inn) v(sump) v(sumn) v(xsp.cin) v(xsn.cin)
+ v(vdd) v(vcmi) v(a040) v(b040) v(a051) v(b051) v(a081) v(b081) v(a111) v(b111) v(a120) v(b120) v(sume) v(on)

.control
tran 10p 262n
let vh = v(vdd)[0]/2
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
let vref = v(vcmi)[0]
let tfall = 255.1e-9
let slope = 1e7

* phase timing around the third falling edge
let tclk = -1
let ts1f = -1
let ts1ef = -1
let ts2r = -1
let ts2f = -1
let ts1r = -1
let ts2lo = -1
meas tran tclk when v(clk)=$&vh fall=3
meas tran ts1f when v(s1)=$&vh fall=3
meas tran ts1ef when v(s1e)=$&vh fall=3
meas tran ts2r when v(s2)=$&vh rise=3
meas tran ts2lo when v(s2)=$&vlo rise=3
meas tran ts2f when v(s2)=$&vh fall=3
meas tran ts1r when v(s1)=$&vh rise=3
if (ts1f > 0) & (ts2r > 0) & (ts2f > 0) & (ts1r > 0) & (ts1ef > 0)
  let nonoverlap_fall_ns = (ts2r - ts1f)*1e9
  let nonoverlap_rise_ns = (ts1r - ts2f)*1e9
  let nonoverlap_ns = nonoverlap_fall_ns
  if nonoverlap_rise_ns < nonoverlap_ns
    let nonoverlap_ns = nonoverlap_rise_ns
  end
  let s1e_lead_ns = (ts1f - ts1ef)*1e9
  print nonoverlap_ns nonoverlap_fall_ns nonoverlap_rise_ns s1e_lead_ns
end

* cm phases
let tc1f = -1
let tc2r = -1
let tc2f = -1
let tc1r = -1
meas tran tc1f when v(cm1)=$&vh fall=2
meas tran tc2r when v(cm2)=$&vh rise=2
meas tran tc2f when v(cm2)=$&vh fall=3
meas tran tc1r when v(cm1)=$&vh rise=3
if (tc1f > 0) & (tc2r > 0) & (tc2f > 0) & (tc1r > 0)
  let cm_nonoverlap_ns = (tc2r - tc1f)*1e9
  if (tc1r - tc2f)*1e9 < cm_nonoverlap_ns
    let cm_nonoverlap_ns = (tc1r - tc2f)*1e9
  end
  print cm_nonoverlap_ns
end

* slowest 10 to 90 % edge of the switch phases
let edge_max_ns = 0
foreach node s1 s2 s1e rst cm1 cm2
  let tr1 = -1
  let tr2 = -1
  let tf1 = -1
  let tf2 = -1
  meas tran tr1 when v($node)=$&vlo rise=2
  meas tran tr2 when v($node)=$&vhi rise=2
  meas tran tf1 when v($node)=$&vhi fall=2
  meas tran tf2 when v($node)=$&vlo fall=2
  if (tr1 > 0) & (tr2 > tr1) & (tf1 > 0) & (tf2 > tf1)
    if (tr2 - tr1)*1e9 > edge_max_ns
      let edge_max_ns = (tr2 - tr1)*1e9
    end
    if (tf2 - tf1)*1e9 > edge_max_ns
      let edge_max_ns = (tf2 - tf1)*1e9
    end
  else
    let edge_max_ns = 1e3
  end
end
print edge_max_ns

* feedback factor, Cs against all of the sum node
* Between the s1e and s1 edges only the top plates move, and the sum nodes follow them by exactly this ratio.
* Cota stands in for the OTA's input, so the ratio is also the hold loop's.
if (ts1f > ts1ef) & (ts1ef > 0)
  let ta = ts1ef + 0.4*(ts1f - ts1ef)
  let tb = ts1ef + 0.8*(ts1f - ts1ef)
  meas tran vsump_a find v(sump) at=$&ta
  meas tran vsumn_a find v(sumn) at=$&ta
  meas tran vcinp_a find v(xsp.cin) at=$&ta
  meas tran vcinn_a find v(xsn.cin) at=$&ta
  meas tran vsump_b find v(sump) at=$&tb
  meas tran vsumn_b find v(sumn) at=$&tb
  meas tran vcinp_b find v(xsp.cin) at=$&tb
  meas tran vcinn_b find v(xsn.cin) at=$&tb
  let beta = ((vsump_b - vsumn_b) - (vsump_a - vsumn_a))/((vcinp_b - vcinn_b) - (vcinp_a - vcinn_a))
  print beta

  * sampling instant from the differential charge frozen on the sum nodes
  if (ts2lo > ts1f) & (tclk > 0) & (beta > 0.5) & (beta < 1)
    let tread = ts2lo - 50p
    meas tran vsump find v(sump) at=$&tread
    meas tran vsumn find v(sumn) at=$&tread
    meas tran vcinp find v(xsp.cin) at=$&tread
    meas tran vcinn find v(xsn.cin) at=$&tread
    let dsampled = (vcinp - vcinn) - (vsump - vsumn)/beta
    let sample_delay_ns = (tfall + dsampled/(2*slope) - tclk)*1e9
    print sample_delay_ns
  end
end

* switch resistance during the third on phase
let ia040 = -1
let ib040 = -1
let ia051 = -1
let ib051 = -1
let ia081 = -1
let ib081 = -1
let ia111 = -1
let ib111 = -1
let ia120 = -1
let ib120 = -1
let ise = -1
meas tran ia040 avg v(a040) from=240n to=245n
meas tran ib040 avg v(b040) from=240n to=245n
meas tran ia051 avg v(a051) from=240n to=245n
meas tran ib051 avg v(b051) from=240n to=245n
meas tran ia081 avg v(a081) from=240n to=245n
meas tran ib081 avg v(b081) from=240n to=245n
meas tran ia111 avg v(a111) from=240n to=245n
meas tran ib111 avg v(b111) from=240n to=245n
meas tran ia120 avg v(a120) from=240n to=245n
meas tran ib120 avg v(b120) from=240n to=245n
meas tran ise avg v(sume) from=240n to=245n
if (ia040 > 0) & (ib040 > 0) & (ia051 > 0) & (ib051 > 0) & (ia081 > 0) & (ib081 > 0) & (ia111 > 0) & (ib111 > 0) & (ia120 > 0) & (ib120 > 0) & (ise > 0)
  let ron_boot_0v40_ohm = (ia040 - ib040)/((ib040 - 0.30)/1e3)
  let ron_boot_0v51_ohm = (ia051 - ib051)/((ib051 - 0.41)/1e3)
  let ron_boot_0v81_ohm = (ia081 - ib081)/((ib081 - 0.71)/1e3)
  let ron_boot_1v11_ohm = (ia111 - ib111)/((ib111 - 1.01)/1e3)
  let ron_boot_1v20_ohm = (ia120 - ib120)/((ib120 - 1.10)/1e3)
  let ron_s1e_ohm = (ise - vref)/((vref + 0.1 - ise)/1e3)
  print ron_boot_0v40_ohm ron_boot_0v51_ohm ron_boot_0v81_ohm ron_boot_1v11_ohm ron_boot_1v20_ohm ron_s1e_ohm

  * worst bootstrapped switch over the output swing
  let ron_max_ohm = ron_boot_0v51_ohm
  if ron_boot_0v81_ohm > ron_max_ohm
    let ron_max_ohm = ron_boot_0v81_ohm
  end
  if ron_boot_1v11_ohm > ron_max_ohm
    let ron_max_ohm = ron_boot_1v11_ohm
  end
  print ron_max_ohm
end
.endc
.end
