* one side of the sampling path
.subckt sampler in out sum s1 s1b s1e s2 s2b vcmi vdd vss

* input switch
Xin in cin s1 s1b vdd vss bootstrap

* sampling capacitor, twelve 0.2 pF units
XCs1 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit, twelve make Cs = 2.4 pF, so the charge frozen on the bottom plate gives about 62 uV at 27 C
XCs2 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs3 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs4 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs5 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs6 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs7 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs8 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs9 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs10 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs11 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit
XCs12 sum cin sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF unit

* bottom-plate switch
XMe sum s1e vcmi vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 90 ohm at tt so it adds little to the tracking lag, its 20 fC of channel charge is common mode

* flip switch, gate charge taken from the OTA output
Xflip out cin s2 s2b vdd vss bootstrap

* wire loads
Cwcin cin vss 43f $ met3 bottom plates of Cs over 1200 um2 at about 0.035 fF/um2, plus 10 um of met1
Cwsum sum vss 3f $ about 15 um of met1 to the OTA input

.ends sampler
