* comparator: StrongARM with NMOS inputs and an SR latch
.subckt comparator inp inn strobe cmp vdd vss

* clocked tail
XMtail tail strobe vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the tail down in well under 100 ps

* input pair
XMinp xn inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.4 um2 for 3 mV offset sigma
XMinn xp inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.4 um2 for 3 mV offset sigma

* regenerative pair
XMlnn outn outp xn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for fast regeneration
XMlnp outp outn xp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for fast regeneration
XMlpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the NMOS pull-down strength
XMlpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the NMOS pull-down strength

* reset to vdd while strobe is low
XMron outn strobe vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in a few ns, small load
XMrop outp strobe vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in a few ns, small load
XMrxn xn strobe vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the previous decision from the inner node
XMrxp xp strobe vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the previous decision from the inner node

* output inverters, which keep the latch state off outp and outn
XMsip sn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small gate load on outn
XMsin sn outn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate load on outn
XMrip rs outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small gate load on outp
XMrin rs outp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate load on outp

* NOR latch, set by sn and reset by rs
XMsp1 sx sn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pair sized for equal rise and fall
XMsp2 qb q sx vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pair sized for equal rise and fall
XMsn1 qb sn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMsn2 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMrp1 rx rs vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pair sized for equal rise and fall
XMrp2 q qb rx vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pair sized for equal rise and fall
XMrn1 q rs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMrn2 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* output buffer
XMop cmp qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the logic input and its wire
XMon cmp qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic input and its wire
XMqp qd q vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dummy that loads q like qb
XMqn qd q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy that loads q like qb

* wire loads
Cwtail tail vss 1f $ about 5 um of met1 at 0.2 fF/um
Cwxn xn vss 1f $ about 5 um of met1 at 0.2 fF/um
Cwxp xp vss 1f $ about 5 um of met1 at 0.2 fF/um
Cwoutn outn vss 2f $ about 10 um of met1 at 0.2 fF/um to the latch
Cwoutp outp vss 2f $ about 10 um of met1 at 0.2 fF/um to the latch
Cwsn sn vss 1f $ about 5 um of met1 at 0.2 fF/um
Cwrs rs vss 1f $ about 5 um of met1 at 0.2 fF/um
Cwq q vss 1f $ about 5 um of met1 at 0.2 fF/um
Cwqb qb vss 1f $ about 5 um of met1 at 0.2 fF/um
.ends comparator
