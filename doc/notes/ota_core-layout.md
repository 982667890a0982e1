# OTA core layout

The OTA core (`cells/ota_core.sp`) is drawn by `scripts/layout_ota_core.py`, a klayout.db script that places every
device from layers and writes `build/layout/ota_core.gds` (not committed) and the picture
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
| tail | XMtail* | 44 of 3/0.5 | its own row | one at each end, tied to vdd | own n-well and n+ ring on vdd |
| input pair | XMinp*, XMinn* | 72 of 5/0.25 | ABBA in pairs of fingers, nine times ABBA along one row | one at each end, tied to tail | own n-well and n+ ring on tail |
| sinks, two rows | XMsinkp*, XMsinkn* | 106 of 1/0.5 | drains alternate foldp, foldn; row a has 27 foldp and 26 foldn fingers, row b the reverse, so both sides share one centroid | a vss dummy at each row end | p+ ring on vss |
| NMOS cascodes | XMncasp, XMncasn | 8 of 4.5/0.3 each | the ncasn island is the mirror image of the ncasp island | one at each end, tied to the output | p+ ring on vss |
| PMOS cascodes | XMpcasp, XMpcasn | 12 of 6/0.18 each | mirrored, side by side | one at each end, tied to the source | own n-well and n+ ring on srcp, srcn |
| output sources, two rows | XMsrcp*, XMsrcn* | 62 of 3/0.5 | drains alternate srcp, srcn, each shared by two fingers; row a has 16 srcp and 15 srcn fingers, row b the reverse | a vdd dummy at each row end | n-well and n+ ring on vdd |

The order follows the signal nets. The folding nodes join the pair, the sinks and the NMOS cascodes, which are
stacked in that order, and the cascode sources join the PMOS cascodes and the output sources just above them, so no
riser of these nets has to pass another row. The tail therefore has a well of its own below the pair, and a met3
riser over the left side of the p+ ring joins it to the vdd well at the top.

The finger widths keep the unit devices of the bias mirrors (1/0.5 NMOS, 3/0.5 PMOS) exactly as the schematic has
them, so the extracted sinks, tail and sources keep the width dependence that the bias cell was sized for. LVS
merges parallel fingers, so for example the nine 20/0.25 devices of one input side appear as one 180/0.25 device on
both sides. The PMOS cascodes keep their source on the outer stripes and their dummies on the source, because the
source is also their body and its stripes then add nothing to srcp. Twelve fingers of 6 um give about the least
n-well area for 72 um, and that well (about 75 um2) makes up most of the 9.4 fF between srcp and the substrate.

Every source or drain stripe has li and a met1 strap to a met2 track of its net along the row. A track runs from
its first via to its last and on to its riser or its ring, ending 0.16 um past the centre of a via1 and 0.2 um past
that of a via2. Where rows meet, met3 risers join the tracks: tail on the centre line, foldp and foldn at +-1.9 um,
outp and outn at +-2.6 um, srcp and srcn at +-3.3 um. Each gate net has a bus of poly, li, met1 and met2 along its
row, on top or below. The two buses of the input pair are on opposite sides of the row (inp on top, inn below). The
dummies' gates are tied to their own stripe through a poly pad and li.

The two sink rows face each other across their vbn buses, which a short met3 riser joins, and each row has its
three tracks (its two fold nets with vss between them) on its outer side. In each row the nearer track is the fold
net with more drain stripes, so each side has one near and one far track, and no foldp track runs beside a foldn
track. In the pair the tail track runs between the foldp track (1 um above the diffusion's lower edge) and the
foldn track (4 um), which keeps the two fold nets apart: 3.7 fF between them in the extracted layout, against 5.5
fF from `signoff extract` on a trial drawing with both fold tracks above the tail track. The source rows have their
ctrl buses on their outer sides and their tracks in the order srcp, vdd, srcn in both rows, so each source net sits
once beside its row's bus and vdd is always between srcp and srcn.

Every port is labelled on metal in the top cell: the gate buses on met2, the fold, output and cascode source nets
on their met3 risers, and vdd and vss on the met1 of their guard rings.

## Figures

From `signoff run signoff/ota_core.toml -j 2` on the layout of this commit (SIGNOFF PASS): no DRC error in KLayout
or in Magic's full rules, 234 devices and 17 ports matched by LVS, an area of 2,281 um2 (45.73 by 49.88 um), and
495 fF of wiring capacitance over all nets from Magic's C-only extraction. The signal nets carry the following,
each counted with its coupling.

| Net | Wiring | Largest parts |
|---|---|---|
| foldp | 70.2 fF | tail 29.0 fF, substrate and vss 19.8 fF, outp 5.1 fF, inp 4.6 fF, vbn 4.3 fF, foldn 3.7 fF |
| foldn | 70.8 fF | tail 28.7 fF, substrate and vss 20.3 fF, outn 4.9 fF, inn 4.4 fF, vbn 4.3 fF, foldp 3.7 fF |
| srcp | 49.2 fF | vdd 15.3 fF, outp 12.3 fF, substrate and vss 9.4 fF, ctrl 5.9 fF, pcasp 3.5 fF, srcn 2.7 fF |
| srcn | 49.4 fF | vdd 15.4 fF, outn 12.3 fF, substrate and vss 9.4 fF, ctrl 6.0 fF, pcasn 3.5 fF, srcp 2.7 fF |
| outp | 21.8 fF | srcp 12.3 fF, foldp 5.1 fF |
| outn | 21.8 fF | srcn 12.3 fF, foldn 4.9 fF |
| tail | 158.0 fF | substrate and vss 40.9 fF, foldp 29.0 fF, foldn 28.7 fF, vdd 18.8 fF, inp 17.5 fF, inn 17.2 fF |

Much of it lies between neighbouring stripes inside the devices, such as a pair drain and the tail stripes either
side of it over 5 um. The met3 risers are 14.4 um (foldp), 11.4 um (foldn), 5.2 um (outp, outn), 10.8 um (srcp) and
12.4 um (srcn) long. The foldp riser starts 3 um lower in the pair than the foldn riser, and the two fold nets
still differ by less than 1 fF.

DC gain of the OTA, least over +-0.3 V per side (bench core_gain, which runs the channel's OTA gain deck
`benches/ota_gain.sp`, with aux_p, aux_n, bias and trim_dac from their schematics). The extracted column is from
that run; the schematic column is from `signoff sim signoff/ota_core.toml core_gain --schematic` on the same deck.

| Corner | Extracted core | Schematic |
|---|---|---|
| tt_27C_1v80 | 90.42 dB | 90.32 dB |
| ss_m20C_1v62 | 89.28 dB | 89.66 dB |
| ff_85C_1v98 | 86.91 dB | 85.92 dB |

The two differ by up to 1 dB because the extracted core has the drawn fingers (5 um for the pair, 6 um for the PMOS
cascodes, 4.5 um for the NMOS cascodes) where the schematic has whole widths, and the kit's models treat them
differently.

At tt_27C_1v80 the hold loop (`signoff sim signoff/kethold.toml loop --corner tt_27C_1v80`, with and without
`--schematic`) has 77.3 deg of phase margin at 238.1 MHz with the extracted core, and 77.9 deg at 244.0 MHz with
the schematic. The same runs give boost_window 0.856 (extracted) and 0.875 (schematic) against at least 1, because
the hold loop now crosses above the aux_p loop (203.8 MHz extracted, 213.4 MHz schematic). The row misses with the
schematic as well, so it comes from the sizes of the core and its boost amplifiers, and the drawing lowers it a
little further. The settle error from the settle bench at the same corner is 0 mV with the extracted core and
0.0002 mV with the schematic, against 0.6 mV.

## Problems met

LVS matched on the first complete drawing of the core. Its DRC failures were these:

- KLayout nsdm.1 and psdm.1 (implant spacing under 0.38 um) between the sink rows and the source row and their
  separate dummy islands. Each island had its own implant, 0.125 um over its diffusion, so two islands 0.27 um
  apart left a 20 nm gap. Each row now has one implant over all its islands.
- KLayout m2.5 and Magic met2.5 - met2.4 (met2 enclosure of via1) at the ends of the NMOS cascode tracks. The
  tracks stopped at the island's edge, 70 nm past the outermost via1, where 85 nm is needed along a track of
  0.28 um. Every track now runs 0.16 um past its last via.

While planning the first sink rows we had both rows share one set of three tracks. Because row b swaps the sides of
row a, a foldp strap of one row and a foldn strap of the other stand at the same x, and one of them always has to
cross the other's track, so the two rows would have shorted foldp and foldn. Each row has its own three tracks.

In the redraw for the larger core the sink rows first kept their tracks between them, with the nearer track swapped
from row to row for symmetry. That put the foldn track of row a beside the foldp track of row b for 44 um, and
`signoff extract` gave 9.3 fF between foldp and foldn, against 5.5 fF with the order of the first drawing. Moving
each row's tracks to its outer side removed the pair of neighbours and kept the symmetry. The p+ ring was then
still placed from the bus margin alone, so the straps to the lowest tracks crossed its lower side, and LVS reported
foldn shorted to vss (the substrate's net). A ring now keeps 0.2 um to the straps of tracks outside its rows.

The planted fault `tests/faults/pair_unit_wrong_side.patch` joins the drain of the last A unit of the pair to
foldn instead of foldp. LVS then finds inp devices that drain into foldn, and signoff reports the fault caught.
