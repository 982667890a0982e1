* folded-cascode OTA core with PMOS inputs
.subckt ota_core inp inn outp outn ctrl foldp foldn ncasp ncasn srcp srcn pcasp pcasn vbp vbn vdd vss

* tail, 44 units of the vbp reference
XMtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit of the vbp reference, 10 uA each for 440 uA, so each side slews at 220 uA into about 4.5 pF
XMtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail10 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail11 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail12 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail13 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail14 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail15 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail16 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail17 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail18 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail19 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail20 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail21 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail22 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail23 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail24 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail25 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail26 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail27 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail28 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail29 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail30 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail31 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail32 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail33 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail34 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail35 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail36 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail37 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail38 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail39 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail40 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail41 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail42 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail43 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMtail44 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit

* input pair, own n-well on tail
XMinp1 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ nine of 20/0.25 per side, gm near 2.7 mS at 220 uA; 0.25 rather than 0.18 halves the drain conductance that turns the aux noise on the folding node into output current
XMinp2 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinp3 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinp4 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinp5 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinp6 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinp7 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinp8 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinp9 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinn1 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn2 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn3 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn4 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn5 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn6 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn7 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn8 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn9 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1

* sinks, 52 units of the vbn reference per side
XMsinkp1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the vbn reference, 520 uA per side covers the whole tail and the one-sided trim of up to 62 uA with 18 uA to spare on nominal devices
XMsinkp2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp3 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp5 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp6 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp7 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp8 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp9 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp10 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp11 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp12 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp13 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp14 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp15 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp16 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp17 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp18 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp19 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp20 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp21 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp22 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp23 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp24 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp25 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp26 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp27 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp28 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp29 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp30 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp31 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp32 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp33 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp34 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp35 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp36 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp37 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp38 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp39 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp40 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp41 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp42 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp43 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp44 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp45 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp46 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp47 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp48 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp49 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp50 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp51 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkp52 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn2 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn3 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn4 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn5 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn6 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn7 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn8 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn9 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn10 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn11 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn12 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn13 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn14 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn15 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn16 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn17 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn18 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn19 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn20 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn21 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn22 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn23 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn24 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn25 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn26 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn27 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn28 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn29 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn30 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn31 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn32 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn33 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn34 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn35 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn36 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn37 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn38 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn39 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn40 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn41 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn42 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn43 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn44 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn45 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn46 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn47 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn48 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn49 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn50 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn51 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMsinkn52 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit

* NMOS cascodes
XMncasp outp ncasp foldp vss sky130_fd_pr__nfet_01v8 W=36 L=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ density of the vfold replica cascode at 310 uA, Vdsat 0.12 V so outp can fall to 0.51 V
XMncasn outn ncasn foldn vss sky130_fd_pr__nfet_01v8 W=36 L=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as XMncasp

* PMOS cascodes, own n-well on source
XMpcasp outp pcasp srcp srcp sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.58 ps=200.58 $ wide for Vdsat near 0.1 V, so with vbpc it keeps 60 mV at the top of the swing at 85 C and 1.62 V; body on source
XMpcasn outn pcasn srcn srcn sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.58 ps=200.58 $ as XMpcasp

* output sources on the CMFB, 31 units of the vbctrl reference per side
XMsrcp1 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ unit of the vbctrl reference, 10 uA each for 310 uA, 4.5/0.5 for Vdsat 0.17 V so the PMOS stack keeps its margin at 1.62 V
XMsrcp2 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp3 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp4 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp5 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp6 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp7 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp8 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp9 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp10 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp11 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp12 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp13 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp14 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp15 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp16 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp17 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp18 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp19 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp20 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp21 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp22 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp23 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp24 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp25 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp26 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp27 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp28 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp29 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp30 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcp31 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn1 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn2 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn3 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn4 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn5 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn6 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn7 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn8 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn9 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn10 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn11 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn12 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn13 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn14 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn15 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn16 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn17 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn18 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn19 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn20 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn21 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn22 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn23 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn24 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn25 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn26 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn27 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn28 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn29 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn30 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit
XMsrcn31 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ source unit

.ends ota_core
