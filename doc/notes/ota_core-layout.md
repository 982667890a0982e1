# OTA core layout

The OTA core (`cells/ota_core.sp`) is drawn by `scripts/layout_ota_core.py`, a klayout.db script that places
every device from layers and writes `build/layout/ota_core.gds` (not committed) and the picture
`doc/ota_core_layout.png`. `signoff/ota_core.toml` checks it: KLayout and Magic DRC, netgen LVS against the
schematic, C-only extraction, and the DC gain of the OTA with the extracted core at the three corners. `make
layout` draws the core, runs that configuration and then the settle and loop benches at tt_27C_1v80 with the
extracted core and with the schematic.

![OTA core layout](../ota_core_layout.png)

## Floorplan

The core is a stack of rows, mirrored about a vertical centre line where the two sides of the OTA meet. From the
bottom up:

| Row | Devices | Fingers | Matching | Dummies | Body |
|---|---|---|---|---|---|
| sinks, two rows | XMsinkp*, XMsinkn* | 50 of 1/0.5 | drains alternate foldp, foldn; row a has 13 foldp and 12 foldn fingers, row b the reverse, so both sides share one centroid | a vss dummy at each row end | p+ ring on vss |
| NMOS cascodes | XMncasp, XMncasn | 4 of 3.75/0.3 each | the ncasn island is the mirror image of the ncasp island | one at each end, tied to the output | p+ ring on vss |
| PMOS cascodes | XMpcasp, XMpcasn | 6 of 5/0.18 each | mirrored, side by side | one at each end, tied to the source | own n-well and n+ ring on srcp, srcn |
| input pair | XMinp*, XMinn* | 32 of 5/0.18 | ABBA in pairs of fingers, ABBA ABBA ABBA ABBA along one row | one at each end, tied to tail | own n-well and n+ ring on tail |
| output sources | XMsrcp*, XMsrcn* | 26 of 3/0.5 | drains alternate srcp, srcn, each shared by two fingers | a vdd dummy island at each end | n-well and n+ ring on vdd |
| tail | XMtail* | 20 of 3/0.5 | its own row | one at each end, tied to vdd | same well as the sources |

The finger widths keep the unit devices of the bias mirrors (1/0.5 NMOS, 3/0.5 PMOS) exactly as the schematic has
them, so the extracted sinks, tail and sources keep the width dependence that the bias cell was sized for. LVS
merges parallel fingers, so for example the four 20/0.18 devices of one input side appear as one 80/0.18 device on
both sides.

Every source or drain stripe has li and a met1 strap. The met1 straps reach met2 tracks that run along the row,
one for each net. Where rows meet, met3 risers join the tracks: tail on the centre line, foldp and foldn at
+-1.9 um, outp and outn at +-2.6 um, srcp and srcn at +-3.3 um. Each gate net has a bus of poly, li, met1 and
met2 along its row, on top or below. The two buses of the input pair are on opposite sides of the row (inp on
top, inn below). The dummies' gates are tied to their own stripe through a poly pad and li.

Every port is labelled on metal in the top cell: the gate buses on met2, the fold, output and cascode source nets
on their met3 risers, and vdd and vss on the met1 of their guard rings.

## Figures

From `signoff run signoff/ota_core.toml` on the layout of this commit (SIGNOFF PASS): no DRC error in KLayout or
in Magic's full rules, 108 devices and 17 ports matched by LVS, an area of 1,068 um2 (25.07 by 42.62 um), and
246 fF of wiring capacitance over all nets from Magic's C-only extraction. The signal nets carry about 38 fF
(foldp), 37 fF (foldn), 74 fF (tail, most of it the pair's n-well), 28 fF (srcp, srcn) and 12 fF (outp, outn),
each counted with its coupling. The estimated wire loads that the schematic carried before totalled 48 fF.

DC gain of the OTA, least over +-0.3 V per side (bench core_gain, which runs the channel's OTA gain deck
`benches/ota_gain.sp`, with aux_p, aux_n, bias and trim_dac from their schematics). The extracted column is from that run; the schematic column is
from `signoff sim signoff/ota_core.toml core_gain --schematic` on the same deck.

| Corner | Extracted core | Schematic |
|---|---|---|
| tt_27C_1v80 | 90.68 dB | 90.53 dB |
| ss_m20C_1v62 | 87.90 dB | 88.91 dB |
| ff_85C_1v98 | 89.02 dB | 87.03 dB |

The two differ by up to 2 dB because the extracted devices are fingers (5 um for the pair and the PMOS cascodes,
3.75 um for the NMOS cascodes) with their drawn junctions, while the schematic simulates the whole widths.

At tt_27C_1v80 the hold loop (bench loop, `build/layout/kethold_drawn.toml`, a copy of the channel's configuration
that gives ota_core its layout) has 84.0 deg of phase margin at 138.7 MHz with the extracted core, and 84.3 deg at
143.8 MHz with the schematic. The settle error is 0 mV with the extracted core (the two readings agree to the
last digit) and 0.0007 mV with the schematic, against 0.6 mV. These are the figures that `make layout` prints. The
schematic here is the core without its former wire-load capacitors.

## Problems met

LVS matched on the first complete drawing. The DRC failures were these:

- KLayout nsdm.1 and psdm.1 (implant spacing under 0.38 um) between the sink rows and the source row and their
  separate dummy islands. Each island had its own implant, 0.125 um over its diffusion, so two islands 0.27 um
  apart left a 20 nm gap. Each row now has one implant over all its islands.
- KLayout m2.5 and Magic met2.5 - met2.4 (met2 enclosure of via1) at the ends of the NMOS cascode tracks. The
  tracks stopped at the island's edge, 70 nm past the outermost via1, where 85 nm is needed along a track of
  0.28 um. Every track now runs 0.16 um past its last via.

While planning the sink rows we first had both rows share one set of three tracks. Because row b swaps the sides
of row a, a foldp strap of one row and a foldn strap of the other stand at the same x, and one of them always has
to cross the other's track, so the two rows would have shorted foldp and foldn. Each row now has its own three
tracks, and the risers join them.

The planted fault `tests/faults/pair_unit_wrong_side.patch` types the last unit of the pair as ABBB. LVS then
finds 70 um of inp and 90 um of inn devices against 80 um each, and signoff reports the fault caught.
