* logic-to-analog buffer
.subckt dbuf in out outb vdd vss

* first inverter
XMn1 outb in vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.3 ns edges at ss into 100 fF of switch gates
XMp1 outb in vdd vdd sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches Mn1 for equal edges

* second inverter
XMn2 out outb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.3 ns edges at ss into 100 fF of switch gates
XMp2 out outb vdd vdd sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches Mn2 for equal edges

* wire loads
Cwoutb outb vss 2f $ about 10 um of met1 to the second inverter

.ends dbuf
