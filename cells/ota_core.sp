* folded-cascode OTA core with PMOS inputs
.subckt ota_core inp inn outp outn ctrl foldp foldn ncasp ncasn srcp srcn pcasp pcasn vbp vbn vdd vss

* tail, 20 units of the vbp reference
XMtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit of the vbp reference, 10 uA each for 200 uA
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

* input pair, own n-well on tail
XMinp1 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four of 20/0.18 per side give gm 1.45 mS at 100 uA with low gate capacitance
XMinp2 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinp3 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinp4 foldp inp tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMinp1
XMinn1 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn2 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn3 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1
XMinn4 foldn inn tail tail sky130_fd_pr__pfet_01v8 W=20 L=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMinp1

* sinks, 25 units of the vbn reference per side
XMsinkp1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the vbn reference, 10 uA each for 250 uA at Vdsat 0.18 V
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

* NMOS cascodes
XMncasp outp ncasp foldp vss sky130_fd_pr__nfet_01v8 W=15 L=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ Vdsat 0.12 V at 130 uA so outp can fall to 0.51 V
XMncasn outn ncasn foldn vss sky130_fd_pr__nfet_01v8 W=15 L=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMncasp

* PMOS cascodes, own n-well on source
XMpcasp outp pcasp srcp srcp sky130_fd_pr__pfet_01v8 W=30 L=0.18 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ short and body on source so its gate stays near 0.3 V at ss
XMpcasn outn pcasn srcn srcn sky130_fd_pr__pfet_01v8 W=30 L=0.18 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XMpcasp

* output sources on the CMFB, 13 units of the vbctrl reference per side
XMsrcp1 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit of the vbctrl reference, 10 uA each for 130 uA at Vdsat 0.21 V
XMsrcp2 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp3 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp4 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp5 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp6 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp7 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp8 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp9 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp10 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp11 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp12 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcp13 srcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn1 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn2 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn3 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn4 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn5 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn6 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn7 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn8 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn9 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn10 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn11 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn12 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
XMsrcn13 srcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit

.ends ota_core
