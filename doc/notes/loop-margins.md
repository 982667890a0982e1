# Loop margins over the swing

The OTA holds four feedback loops. The hold loop closes through the flip-around capacitors. Two aux_p
amplifiers hold the folding nodes (foldp, foldn) through the NMOS cascode gates, and two aux_n amplifiers hold
the PMOS cascode sources (srcp, srcn) through the PMOS cascode gates. The margin benches now measure each boost
loop over the whole output swing, bound each boost crossover by the pole of the node that its loop holds, and
read the settling error earlier in the hold. The gain bench now takes the least gain over a band of
common modes that holds the running one of the clocked CMFB.

| Bench | Figure | What it measures |
|---|---|---|
| boost_loop | pm_deg (row boost_pm) | least margin of the two p-side boost loops at a differential output of 0 and +-0.6 V |
| boost_loop | pm_aux_p_mid_deg, fc_aux_p_mid_mhz and so on | margin and crossover of each loop (aux_p, aux_n) at each output (mid, pos, neg) |
| loop | srcp_pole_mhz | pole of the PMOS cascode source with the boost taken away and the hold loop open |
| loop | boost_window | least ratio of each boost crossover over the hold crossover, the folding-node pole over the aux_p crossover and the srcp pole over the aux_n crossover |
| settle | error_20ns_mv (row settle_20ns) | output 20 ns after the falling clock edge against the end of a 500 ns hold |
| ota_gain | gain_db (row ota_gain and the rows at 85 C, 1.62 V) | least gain over the swing and over vocm, vocm + 10 mV and vocm + 20 mV |

Every figure below comes from `signoff sim` runs of these benches, or of copies where this is said, on the
cells of commit c990b16, with the extracted OTA core unless the run is marked as schematic.

## Boost loops at the ends of the swing

Only the p-side loops are opened, so at vod = +0.6 V (pos) outp sits 0.3 V above the common mode and at
vod = -0.6 V (neg) 0.3 V below it. The differential servo of the bench holds vod, as in the gain bench, and the
bench stops without a margin if the servo misses its target by more than 1 mV.

| Corner | aux_p mid / pos / neg | aux_n mid / pos / neg | pm_deg |
|---|---|---|---|
| tt_27C_1v80 | 63.23 / 63.09 / 63.94 deg | 66.63 / 67.25 / 66.46 deg | 63.09 |
| ss_m20C_1v62 | 65.63 / 65.50 / 66.55 deg | 68.66 / 69.62 / 68.45 deg | 65.50 |
| ff_85C_1v98 | 62.05 / 61.91 / 62.66 deg | 65.21 / 65.73 / 65.01 deg | 61.91 |
| tt_27C_1v80, schematic | 62.27 / 62.11 / 63.05 deg | 67.47 / 68.03 / 67.34 deg | 62.11 |
| ss_m20C_1v62, schematic | 64.64 / 64.49 / 65.60 deg | 69.12 / 69.99 / 68.96 deg | 64.49 |
| ff_85C_1v98, schematic | 61.45 / 61.29 / 62.13 deg | 66.91 / 67.37 / 66.74 deg | 61.29 |

The crossovers were 268 to 284 MHz (aux_p) and 215 to 254 MHz (aux_n) with the extracted core, and 287 to
303 MHz and 221 to 253 MHz on the schematic. The ends of the swing cost little. The aux_p loop is worst with
outp high, 0.13 to 0.16 degrees below its margin at the middle, and the aux_n loop with outp low, 0.13 to 0.20
degrees below. The bench takes about 20 s a run instead of 7 s.

Against the 63 degrees that the new design aims at, aux_p misses at ff_85C_1v98 (61.91 deg extracted, 61.29 deg
schematic) and on the schematic at tt_27C_1v80 (62.11 deg). aux_n keeps at least 65.0 degrees everywhere. Note
that for aux_p the schematic now gives less than the extracted core, the opposite of the runs in "Gain-boost
margin at two crossings".

## Boost window

loop measures the srcp pole as it measures the folding-node pole. The four cascode gates are pinned to their
transient levels through 1 ohm, the OTA inputs through 1 ohm, and a differential test current into srcp and
srcn is followed to the output probes. The pole is where that current gain falls 3 dB below its value at
10 MHz. At tt_27C_1v80 (extracted) the run gave:

| Figure | Value |
|---|---|
| hold loop, crossover and margin | 138.6 MHz, 83.57 deg |
| aux_p and aux_n crossovers in hold | 293.1 and 241.4 MHz |
| folding-node pole, srcp pole | 2447 and 2866 MHz |
| least crossover over the hold crossover | 1.742 |
| folding-node pole over aux_p, srcp pole over aux_n | 8.35 and 11.87 |
| boost_window | 1.742 |

The srcp pole lies above the folding-node pole, so the window is still set by its low side. boost_loop would be
the cheaper place for the pole, since it has no transient, but the window needs the hold crossover, which only
loop measures, and a row reads one bench. The extra .ac adds a few seconds to a run of about 4 minutes.

## Settling 20 ns into the hold

Both settling figures count from the falling clock edge at 2.05 us. A copy of the settle deck that also saved
the phases gave these delays after the edge (50 % of vdd):

| Corner | s1e falls | s1 falls | s2 rises |
|---|---|---|---|
| tt_27C_1v80 | 0.48 ns | 0.93 ns | 1.87 ns |
| ss_m20C_1v62 | 0.65 ns | 1.43 ns | 3.18 ns |
| ff_85C_1v98 | 0.41 ns | 0.70 ns | 1.34 ns |

So at 20 ns the hold loop has had 17 to 19 ns. The errors were 0.0018, 0.003 and 0.0004 mV at 20 ns and 0.0002,
0.002 and 0 mV at 40 ns (tt, ss, ff). The bench reads each value to 0.1 uV, which is why the ff figure at 40 ns
is 0. At ss the output still droops by 2 uV between 40 and 500 ns, so both figures there are more droop than
settling. Both are far below the 0.6 mV of the rows, and the signoff tool would take them for figures printed
in the wrong unit, so error_20ns_mv is listed in as_printed beside error_mv.

## The gain bench's common mode

The gain bench used to servo the outputs to vocm, while the clocked CMFB runs them a few mV away. Runs of copies
of the old bench with the servo target moved by +-5 mV show that vocm is not the worse case:

| Case | vocm | vocm + 5 mV | vocm - 5 mV | Running common mode | New bench |
|---|---|---|---|---|---|
| ss_m20C_1v62 | 88.461 dB | 88.449 dB | 88.460 dB | -2.81 mV | 88.462 dB |
| ff_85C_1v98 | 88.186 dB | 88.204 dB | 88.165 dB | +8.83 mV | 88.216 dB |
| ss_m20C_1v62 at 85 C, 1.62 V | 80.227 dB | 80.375 dB | 79.989 dB | -4.08 mV | 80.039 dB |
| ff_85C_1v98 at 85 C, 1.62 V | 80.216 dB | 80.079 dB | 80.296 dB | +2.20 mV | 80.163 dB |

At the ends of the swing the high side comes near triode in its PMOS cascode and the low side in its NMOS
cascode, so a common-mode shift helps one and hurts the other. At 85 C and 1.62 V a lower common mode costs gain
on slow devices and a higher one on fast devices, and the running common mode lies on the worse side at both. The row ota_gain_85C_1v62
drops from 80.22 to 80.04 dB. The common-mode loop bench at the same two points gave -4.08 and +2.22 mV.

A bench that held a second channel in hold with its own clocked CMFB, ran the common-mode loop's 3.08 us
transient and moved the servo target by the running common mode gave the rows above (second-last column), but
took about 5 minutes a run against about 10 s, at five points in the channel's sign-off, three in the core's, in
the model bench, under the fault aux_p_inputs_swapped and over the new mismatch samples. It was not kept. With
the quieter OTA the running common mode lies 5 to 17 mV above vocm at every corner and crossing (cm_loop on
3ba2e8a, ocm_run against vocm_avg), so the bench now takes the least gain over vocm, vocm + 10 mV and
vocm + 20 mV, which covers the running common mode wherever it lies in that band, at the cost of six more .ac
points.

## Not run

loop ran at tt_27C_1v80 only, and ota_gain at tt_27C_1v80 only with earlier versions of the new bench.
settle, loop and ota_gain were not run on the schematic, and none of the benches at the crossings.
