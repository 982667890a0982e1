* bootstrapped NMOS switch
.subckt bootstrap in out on onb vdd vss

* main switch
XMsw1 in g out vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two 10/0.15 halves for about 60 ohm at ss, one gave 110 ohm
XMsw2 in g out vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half of the main switch

* clock doubler for the charge device gate
XMd1 vdd d2 d1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only recharges 15 fF once a cycle
XMd2 vdd d1 d2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only recharges 15 fF once a cycle
XCd1 d1 onb sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 fF lifts d1 by about 0.75 vdd, enough to charge ct fully at ss
XCd2 d2 on sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ same as Cd1 so the doubler stays symmetric

* boot capacitor and its charge path
XCboot ct cb sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF keeps Vgs near 0.85 vdd against about 55 fF on g
XMchg vdd d1 ct vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tops Cboot up to vdd well within the 49 ns off phase
XMcb cb onb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pulls cb down fast at turn-off so ct falls before g is low and Mtop keeps Vds under vdd

* gate drive while on
XMtop g pg ct ct sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts g to in + vdd in well under 0.3 ns at ss
XMbot cb g in vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ties the bottom plate to in, low Ron against 0.3 pF
* Mlift holds cb up while g is still low. Without it cb floats as Mtop draws charge and dips 0.45 V below vss, which overstresses Mstart.
XMlift cb on in vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong while cb is near vss, the only time it is needed
XMpd pg g cb vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the Mtop gate at in, gate load only
XMstart pg on cb vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns Mtop on fast so g follows ct and Mtop keeps Vds under vdd
* Mpu pulls pg to vdd, not to ct. Tied to ct it lifts pg to in + vdd at turn-off, before cb has fallen, and Mpd then sees in + vdd across its oxide.
XMpu pg on vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps Mtop off while off, gate load only

* gate pull-down while off
XMprot g vdd np vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps Vds of Moff below vdd, sized with Moff
XMoff np onb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges g from in + vdd in about 0.2 ns

* wire loads
Cwg g vss 3f $ about 15 um of met1 from Mtop to the main switch gate
Cwct ct vss 4f $ n-well of Mtop plus 8 um of met1
Cwcb cb vss 2f $ about 10 um of met1 around the bottom plate
Cwpg pg vss 1f $ about 5 um of met1
Cwnp np vss 0.5f $ a shared diffusion and 2 um of met1
Cwd1 d1 vss 1f $ about 5 um of met1
Cwd2 d2 vss 1f $ about 5 um of met1

.ends bootstrap
