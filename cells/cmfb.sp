* switched-capacitor common-mode feedback onto the output source gates
.subckt cmfb outp outn ctrl vocm vbctrl cm1 cm1b cm2 cm2b vdd vss

* fixed sensing capacitors, top plate on ctrl
XCcp ctrl outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against about 0.25 pF of source gates on ctrl
XCcn ctrl outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as XCcp

* refresh capacitors, top plate on the ctrl side
XCrp topp botp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF, half of Cc for a refresh of about a third of the error a cycle
XCrn topn botn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ as XCrp

* output and vocm side, bootstrapped
Xsoutp outp botp cm1 cm1b vdd vss bootstrap
Xsoutn outn botn cm1 cm1b vdd vss bootstrap
Xsrefp vocm botp cm2 cm2b vdd vss bootstrap
Xsrefn vocm botn cm2 cm2b vdd vss bootstrap

* ctrl and vbctrl side, plain NMOS at 0.35 to 0.95 V
XMsctlp ctrl cm1 topp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs at least 1.05 V at every corner, charges 100 fF in well under 1 ns
XMsctln ctrl cm1 topn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMsctlp
XMsbcp vbctrl cm2 topp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMsctlp
XMsbcn vbctrl cm2 topn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMsctlp

* wire loads
Cwtopp topp vss 1f $ about 5 um of met1
Cwtopn topn vss 1f $ about 5 um of met1
Cwbotp botp vss 2f $ about 10 um of met1 between two switches
Cwbotn botn vss 2f $ about 10 um of met1 between two switches
Cwctrl ctrl vss 8f $ about 40 um of met2 to the OTA output sources

.ends cmfb
