* OTA bias, references and vocm buffer from a 10 uA input
.subckt bias ibias itrim vocm vcmi vbctrl vbp vbn vbpc vbnc vfold vsrc vdd vss

* input diode
XMin ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L of the NMOS unit at 9 times its area: this pair and the tail replica set every current of the OTA, and with 1/0.5 units here the PMOS units' current moved by up to 22 % over 8 samples; at 4/2 the noise bench's operating point did not converge at ss_m20C_1v62

* tail reference, cascoded by a replica of the input pair
XMvbpfeed vbp ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMin, copies ibias
XMtailrep tailrep vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS unit, the tail's unit at the tail's Vsd
XMpairrep vbp vss tailrep tailrep sky130_fd_pr__pfet_01v8 W=8 L=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair density at 10 uA, gate on vss so it cannot latch with vcmi, sets the tail unit Vsd

* sink reference, cascoded so the unit sits at vfold like the sinks
XMvbnfeed1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS unit, four give 40 uA from vbp
XMvbnfeed2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ feed unit
XMvbnfeed3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ feed unit
XMvbnfeed4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ feed unit
XMncasrep1 vbn vbnc vfold vss sky130_fd_pr__nfet_01v8 W=1.15 L=1 ad=0.334 as=0.334 pd=2.88 ps=2.88 $ four units, 40 uA; L = 1 took about a tenth off vfold's rise with temperature against L = 0.3 (the bias cell alone, ss, -20 to 85 C)
XMncasrep2 vbn vbnc vfold vss sky130_fd_pr__nfet_01v8 W=1.15 L=1 ad=0.334 as=0.334 pd=2.88 ps=2.88 $ vfold replica unit
XMncasrep3 vbn vbnc vfold vss sky130_fd_pr__nfet_01v8 W=1.15 L=1 ad=0.334 as=0.334 pd=2.88 ps=2.88 $ vfold replica unit
XMncasrep4 vbn vbnc vfold vss sky130_fd_pr__nfet_01v8 W=1.15 L=1 ad=0.334 as=0.334 pd=2.88 ps=2.88 $ vfold replica unit
XMsinkrep1 vfold vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the sinks' unit at the sinks' Vds, four for the replica's 40 uA
XMsinkrep2 vfold vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink replica unit
XMsinkrep3 vfold vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink replica unit
XMsinkrep4 vfold vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink replica unit

* NMOS cascode bias
* vfold sits between the sinks' Vdsat and the core NMOS cascodes' at the bottom of the swing, where
* 1.62 V leaves them about 130 mV to share at 85 C. A single wide diode keeps vfold within 20 mV
* between slow and fast devices; the earlier four 0.42 um units stacked in pairs put it 51 mV
* higher on slow devices (narrow-width threshold and body effect) and left the cascodes 3 mV there.
* vfold still rises about 0.75 mV/K, which the sinks' Vdsat needs at the cold end.
XMvbncfeed vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.5 PMOS units, 15 uA from vbp
XMvbnc1 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=1.15 L=3.6 ad=0.334 as=0.334 pd=2.88 ps=2.88 $ long diode, as wide as the replica units so that vfold moves little between slow and fast devices; 0.42 wide units left it 51 mV higher on slow devices at 85 C

* PMOS cascode bias
* Two diodes in parallel. An L = 0.5 diode alone leaves the output sources 61 mV at ss and
* 131 mV at ff (85 C, 1.62 V), and the core PMOS cascodes lack the difference at the top of the
* swing on fast devices. An L = 0.18 diode alone errs the other way.
XMvbpcfeed vbpc vbn vss vss sky130_fd_pr__nfet_01v8 W=4.95 L=0.5 ad=1.436 as=1.436 pd=10.48 ps=10.48 $ 4.95 NMOS units, about 68 uA at tt since at a Vds near 1 V each unit carries 13.6 uA, into three and three diode units at the density that 6.6 units gave eight
XMvbpc1 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short diode unit, the cascode's own Vth; three and three units at the density of the earlier four and four, which leaves vbpc in place for 22 uA less
XMvbpc2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short diode unit
XMvbpc3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short diode unit
XMvbpcl1 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode unit beside them
XMvbpcl2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode unit
XMvbpcl3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode unit

* CMFB control level, cascoded so the unit sits at vsrc like the output sources
XMctlfeed vbctrl vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, 10 uA from vbn
XMpcasrep vbctrl vbpc vsrc vsrc sky130_fd_pr__pfet_01v8 W=3.2 L=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ density of the core PMOS cascodes at 10 uA, own n-well, so its source is vsrc
XMsrcrep vsrc vbctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ the output sources' unit at their Vsd

* input common mode
XMcmfeed vcmi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS unit, 10 uA from vbp
XMcmres vcmi vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ triode, about 10 kohm for 0.1 V, so the tail of the 0.25 um pair keeps 60 mV at ss

* trim DAC reference sink
XMtrim itrim vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, 10 uA, Vdsat 0.2 V keeps it saturated above 0.35 V

* vdd/2 divider, each PMOS in its own n-well
XMdivtop mid mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short so it still carries 0.65 uA at ss -20C and vocm starts up in ns, 78 uA at ff 1.98 V
XMdivbot vss vss mid mid sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XMdivtop

* vocm buffer, two stages in unity gain
* The refresh switches of the CMFB draw about 2 uA on average from vocm, and a single stage
* with a closed-loop output resistance near 1/gm left vocm about 17 mV low under them.
XMbuftail1 buftail vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, two give 20 uA
XMbuftail2 buftail vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second tail unit
XMbufin1 bufd vocm buftail vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ feedback side, wide for a low Vgs so the tail keeps headroom at ss
XMbufin2 bufx mid buftail vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMbufin1
XMbufld1 bufd bufd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain and low mirror offset
XMbufld2 bufx bufd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMbufld1
XMbufout vocm bufx vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 uA at the loads' W/L density, so bufx sits at bufd and leaves no systematic offset
XMbufsink1 vocm vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, nine give about 100 uA at vocm (ten gave 112 uA), the loads' density in XMbufout, and the second pole near 60 MHz with 2 pF
XMbufsink2 vocm vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink unit
XMbufsink3 vocm vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink unit
XMbufsink4 vocm vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink unit
XMbufsink5 vocm vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink unit
XMbufsink6 vocm vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink unit
XMbufsink7 vocm vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink unit
XMbufsink8 vocm vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink unit
XMbufsink9 vocm vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink unit
XMbufrz bufz vdd bufx vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, a few kohm above 1/gm of XMbufout, so the Miller zero lies in the left half-plane
XCbufc bufz vocm sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF Miller, crossover 22 to 38 MHz and margin 70 to 89 degrees over the corners

* decoupling
XCvocm vocm vss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 $ 2 pF holds the dip from the CMFB refresh switches near 0.1 V until the buffer restores it
XCvcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF against the bottom-plate switch charge
XCvbctrl vbctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81 $ 0.5 pF against the CMFB refresh charge
XCvbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ 0.25 pF
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ 0.25 pF
XCvbpc vbpc vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ 0.25 pF
XCvbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ 0.25 pF
XCvfold vfold vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ 0.25 pF
XCvsrc vsrc vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ 0.25 pF
XCmid mid vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pF filters the divider

* wire loads
Cwibias ibias vss 2f $ about 10 um of met1 from the pin
Cwitrim itrim vss 5f $ about 25 um of met2 to the trim DAC
Cwtailrep tailrep vss 0.5f $ a shared diffusion and 2 um of met1
Cwbuftail buftail vss 1f $ about 5 um of met1
Cwbufd bufd vss 1f $ about 5 um of met1
Cwbufx bufx vss 2f $ about 10 um of met1 to the output device
Cwbufz bufz vss 1f $ about 5 um of met1
Cwmid mid vss 1f $ about 5 um of met1
Cwvocm vocm vss 20f $ about 100 um of met2 to the CMFB and the pin
Cwvcmi vcmi vss 20f $ about 100 um of met2 to both samplers
Cwvbctrl vbctrl vss 10f $ about 50 um of met2 to the CMFB
Cwvbp vbp vss 20f $ about 100 um of met2 to the core and the four aux amplifiers
Cwvbn vbn vss 20f $ about 100 um of met2 to the core and the four aux amplifiers
Cwvbpc vbpc vss 10f $ about 50 um of met2 to the four aux amplifiers
Cwvbnc vbnc vss 10f $ about 50 um of met2 to the aux_p pair
Cwvfold vfold vss 10f $ about 50 um of met2 to the aux_p pair
Cwvsrc vsrc vss 10f $ about 50 um of met2 to the aux_n pair

.ends bias
