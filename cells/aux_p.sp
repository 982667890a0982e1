* gain-boost amplifier for the folding nodes, PMOS inputs
* vbpc is not used inside. The pin stays so that ota and the loop benches keep one pin order.
.subckt aux_p inp inn out vbp vbn vbnc vbpc vdd vss

* tail
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.5 vbp units, 15 uA

* input pair, own n-well on tail
XMin1 xa inp tail tail sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm about 105 uS at 7.5 uA for 400 MHz into the cascode gate
XMin2 xb inn tail tail sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XMin1

* sinks
XMsinka xa vbn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 vbn units, 15 uA
XMsinkb xb vbn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMsinka

* NMOS cascodes
XMncasa ya vbnc xa vss sky130_fd_pr__nfet_01v8 W=0.86 L=0.3 ad=0.25 as=0.25 pd=2.3 ps=2.3 $ density of the vfold replica cascode, so xa sits at vfold
XMncasb out vbnc xb vss sky130_fd_pr__nfet_01v8 W=0.86 L=0.3 ad=0.25 as=0.25 pd=2.3 ps=2.3 $ as XMncasa

* wide-swing PMOS mirror, cascodes in their own n-wells
XMtopa za ya vdd vdd sky130_fd_pr__pfet_01v8 W=9.2 L=0.25 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ short for a mirror pole above 1 GHz, wide for Vdsat 0.12 V at 85 C under an output near 1.2 V
XMtopb zb ya vdd vdd sky130_fd_pr__pfet_01v8 W=9.2 L=0.25 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ as XMtopa
XMpcasa ya casgate za za sky130_fd_pr__pfet_01v8 W=5.2 L=0.18 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ wide for Vdsat 0.14 V at 85 C, so out can sit within 0.42 V of vdd
XMpcasb out casgate zb zb sky130_fd_pr__pfet_01v8 W=5.2 L=0.18 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ as XMpcasa

* cascode gate of its own
* The output here is the core's NMOS cascode gate, near 1.2 V at ss 85 C and 1.62 V. With the
* cascodes on vbpc the mirror and the cascode shared 70 mV of margin there, so the gate comes
* from a diode that keeps zb about 0.1 V above the mirror's Vdsat at every corner.
XMcasfeed casgate vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, 10 uA from vbn
XMcasdiode casgate casgate vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sized so its Vsg exceeds the cascode's by 0.2 V at ss and 0.3 V at ff
XCcasgate casgate vdd sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pF to vdd holds the gate against the output swing through Cgd

* compensation
XCcomp out vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74 $ 15 fF sets the loop crossover near 300 MHz, below the folding-node and mirror poles

* wire loads
Cwtail tail vss 1f $ about 5 um of met1
Cwxa xa vss 1f $ about 5 um of met1
Cwxb xb vss 1f $ about 5 um of met1
Cwya ya vss 1.5f $ about 8 um of met1 across the mirror gates
Cwza za vss 0.5f $ a shared diffusion and 2 um of met1
Cwzb zb vss 0.5f $ a shared diffusion and 2 um of met1
Cwout out vss 1f $ about 5 um of met1 inside the cell
Cwcasgate casgate vss 1f $ about 5 um of met1 across the cascode gates

.ends aux_p
