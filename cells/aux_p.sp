* gain-boost amplifier for the folding nodes, PMOS inputs
* vbpc is not used inside. The pin stays so that ota and the loop benches keep one pin order.
.subckt aux_p inp inn out vbp vbn vbnc vbpc vdd vss

* tail
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three vbp units, 30 uA, twice the first cut so the noise referred to the input falls with Ccomp

* input pair, own n-well on tail
XMin1 xa inp tail tail sky130_fd_pr__pfet_01v8 W=24 L=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ near weak inversion at 15 uA, so twice the 12 um of the first cut keeps gm near 200 uS and halves the pair's part of the offset that holds a folding node off vfold
XMin2 xb inn tail tail sky130_fd_pr__pfet_01v8 W=24 L=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XMin1

* sinks
XMsinka xa vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three vbn units, 30 uA
XMsinkb xb vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMsinka

* NMOS cascodes
XMncasa ya vbnc xa vss sky130_fd_pr__nfet_01v8 W=3.44 L=0.3 ad=0.9976 as=0.9976 pd=7.46 ps=7.46 $ the vfold replica's current density at L = 0.3 against the replica's 1.0, so xa sits about 90 mV above vfold (ota_gain at tt) and the sinks keep more margin than the core's
XMncasb out vbnc xb vss sky130_fd_pr__nfet_01v8 W=3.44 L=0.3 ad=0.9976 as=0.9976 pd=7.46 ps=7.46 $ as XMncasa

* wide-swing PMOS mirror, cascodes in their own n-wells
XMtopa za ya vdd vdd sky130_fd_pr__pfet_01v8 W=18.4 L=0.25 ad=5.336 as=5.336 pd=37.38 ps=37.38 $ short for a mirror pole above 1 GHz, wide for Vdsat 0.12 V at 85 C under an output near 1.2 V
XMtopb zb ya vdd vdd sky130_fd_pr__pfet_01v8 W=18.4 L=0.25 ad=5.336 as=5.336 pd=37.38 ps=37.38 $ as XMtopa
XMpcasa ya casgate za za sky130_fd_pr__pfet_01v8 W=14.4 L=0.25 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ L = 0.25 for about 1.5 times the gain of L = 0.18 (the OTA gain at 85 C, 1.62 V on fast devices rose from 81.4 to 83.2 dB), wide for Vdsat 0.14 V at 85 C so out can sit within 0.42 V of vdd
XMpcasb out casgate zb zb sky130_fd_pr__pfet_01v8 W=14.4 L=0.25 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ as XMpcasa

* cascode gate of its own
* The output here is the core's NMOS cascode gate, near 1.2 V at ss 85 C and 1.62 V. With the
* cascodes on vbpc the mirror and the cascode shared 70 mV of margin there, so the gate comes
* from a diode. At the ends of the swing it keeps zb about 70 mV above the mirror's Vdsat on slow
* devices at -20 C and 1.62 V, and about 100 mV at 85 C and 1.62 V (ota_gain).
XMcasfeed casgate vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, 10 uA from vbn
XMcasdiode casgate casgate vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ sized so its Vsg exceeds that of the L = 0.25 cascodes by the mirror's Vdsat and about 70 mV at ss_m20C_1v62 (W = 4 left 17 to 29 mV once the cascodes went from L = 0.18 to 0.25), and leaves the cascodes about 85 mV on slow devices at 85 C and 1.62 V
XCcasgate casgate vdd sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pF to vdd holds the gate against the output swing through Cgd

* compensation
XCcomp out vss sky130_fd_pr__cap_mim_m3_1 w=5.24 l=5.24 $ 55 fF puts the loop crossover near 200 MHz, above the hold loop's 90 MHz and below the folding-node pole, and narrows the band over which the aux noise reaches the output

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
