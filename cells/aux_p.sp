* gain-boost amplifier for the folding nodes, PMOS inputs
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
XMtopa za ya vdd vdd sky130_fd_pr__pfet_01v8 W=4.6 L=0.25 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ short for a mirror pole above 1 GHz, wide for Vdsat 0.14 V under an output near 1.1 V
XMtopb zb ya vdd vdd sky130_fd_pr__pfet_01v8 W=4.6 L=0.25 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ short for a mirror pole above 1 GHz, wide for Vdsat 0.14 V under an output near 1.1 V
XMpcasa ya vbpc za za sky130_fd_pr__pfet_01v8 W=1.73 L=0.18 ad=0.502 as=0.502 pd=4.04 ps=4.04 $ density of the vsrc replica cascode, so za sits at vsrc
XMpcasb out vbpc zb zb sky130_fd_pr__pfet_01v8 W=1.73 L=0.18 ad=0.502 as=0.502 pd=4.04 ps=4.04 $ as XMpcasa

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

.ends aux_p
