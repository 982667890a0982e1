* gain-boost amplifier for the PMOS cascode sources, NMOS inputs
.subckt aux_n inp inn out vbp vbn vbpc vdd vss

* tail
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 vbn units, 15 uA

* input pair
XMin1 za inp tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm about 135 uS at 7.5 uA for 400 MHz into the cascode gate
XMin2 zb inn tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMin1

* folding sources
XMtopa za vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.5 vbp units, 15 uA
XMtopb zb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as XMtopa

* PMOS cascodes, own n-wells
XMpcasa ya vbpc za za sky130_fd_pr__pfet_01v8 W=1.73 L=0.18 ad=0.502 as=0.502 pd=4.04 ps=4.04 $ density of the vsrc replica cascode, so za sits at vsrc
XMpcasb out vbpc zb zb sky130_fd_pr__pfet_01v8 W=1.73 L=0.18 ad=0.502 as=0.502 pd=4.04 ps=4.04 $ as XMpcasa

* plain NMOS mirror
XMbota ya ya vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vdsat near 0.1 V at 7.5 uA so out reaches 0.2 V
XMbotb out ya vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMbota

* compensation
XCcomp out vss sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 60 fF sets the loop crossover near 240 MHz, below the source-node pole

* wire loads
Cwtail tail vss 1f $ about 5 um of met1
Cwza za vss 1f $ about 5 um of met1
Cwzb zb vss 1f $ about 5 um of met1
Cwya ya vss 1.5f $ about 8 um of met1 across the mirror gates
Cwout out vss 1f $ about 5 um of met1 inside the cell

.ends aux_n
