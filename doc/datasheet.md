# kethold datasheet

kethold is a 10 MS/s fully differential sample-and-hold with start-up offset calibration, for the ADC of one
receive channel of a wearable ultrasound patch, on SKY130. This sheet describes the transistor design with its
OTA core drawn. Every figure below comes from `signoff run signoff/kethold.toml` in the CI run of commit 6f2bbf6.
Figures of benches that hold the OTA core are from its extracted netlist, with every other block as its schematic
with junction areas and estimated wire loads. The trim DAC, comparator, switch and vocm buffer figures are from
the schematic alone. The behavioural model's figures are not from that run. They come from the model bench's own
runs at the three corners and are given in doc/model.md.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | 1.2 Vpp differential about vcm, driven through 50 ohm |
| outp, outn | output | held outputs, for 1 pF each |
| vcm | output | buffered vdd/2 for the input driver |
| ibias | input | 10 uA into the pin |
| clk | input | 10 MHz, 50 % duty; high is sample, low is hold, and the logic's clock |
| trim[5:0], half, cal, ores, strobe | input | from the calibration logic |
| cmp | output | comparator decision, to the calibration logic |

The calibration logic `cal_sar` adds en (input, asynchronous to clk, low holds it in reset at zero trim, code 31
with the half-step element on) and done (output, calibration finished).

## Operation

While clk is high the bootstrapped input switches track the input onto 1.2 pF per side, the bottom plates sit at
vcmi (about 0.15 V), and the OTA outputs are shorted together. s1e opens about 0.3 to 0.8 ns before the input
switches, so the sample is taken by a switch at a fixed voltage. While clk is low the sampling capacitors flip
onto the outputs, and the gain-boosted folded-cascode OTA settles the held sample. The gain is one whatever the
capacitor ratio. A switched-capacitor CMFB keeps the output common mode at vdd/2.

When en rises the logic holds the channel in calibration. The OTA inputs stay at vcmi with no feedback. For each
of six bits the outputs are reset for 2 cycles, the OTA integrates its own offset for 5 cycles, and the StrongARM
comparator decides the bit. The trim DAC steers 0.42 uA units into one folding node or the other, and its top
five bits are thermometer-coded. A half-step element steers one more unit to foldp. It is off during the search,
so every decision threshold lies half a step between two final levels, and on in reset and after done, so the
final levels include zero and the kept code rounds to the nearest step. en reaches the search through a two-flop
synchronizer, which its fall clears at once, so the search starts two cycles after en rises and takes 50 cycles
more. done rises on the 53rd clock edge after en, 5.29 us after it in the cal bench at ss_m20C_1v62.

## Performance

| Figure | Limit | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Unit | View |
|---|---|---|---|---|---|---|
| Settling error 40 ns into a 500 ns hold, -0.6 to +0.6 V step | at most 0.6 | 0.0003 | 0.0003 | 0.0015 | mV | extracted core |
| OTA DC gain, least over +-0.3 V per side | at least 80 | 90.7 | 87.9 | 89.0 | dB | extracted core |
| Hold-loop phase margin | at least 60 | 84.0 | 84.4 | 83.5 | deg | extracted core |
| Hold-loop crossover | | 139 | 136 | 140 | MHz | extracted core |
| Gain-boost crossovers, aux_p and aux_n, in the hold loop | | 352, 280 | 351, 258 | 340, 295 | MHz | extracted core |
| Folding-node pole without the boost | | 2,450 | 2,510 | 2,390 | MHz | extracted core |
| Gain-boost loop phase margin, worse loop | at least 60 | 62.8 | 64.1 | 61.5 | deg | extracted core |
| CMFB loop phase margin | at least 60 | 88.6 | 88.6 | 88.6 | deg | extracted core |
| vocm buffer loop phase margin | at least 60 | 76.6 | 70.8 | 86.7 | deg | schematic |
| SFDR, 4.84375 MHz, 1.2 Vpp, 64 points | at least 62 | 87.4 | 86.4 | 83.5 | dB | extracted core |
| Held-sample error against an ideal sample-and-hold | at most 1 | 0.078 | 0.083 | 0.100 | mV rms | extracted core |
| Sampling instant after the falling clock edge, fitted | | 0.13 | 0.22 | 0.09 | ns | extracted core |
| OTA offset after calibration, worst of 8 seeds | at most 0.6 | 0.31 | 0.27 | 0.37 | mV | extracted core |
| Calibration time from en | at most 10 | 5.09 | 5.09 | 5.09 | us | extracted core |
| Trim step at the OTA input | at most 0.8 | 0.65 | 0.55 | 0.76 | mV | extracted core |
| Running output common mode against vdd/2 | at most 25 | 3.3 | 4.3 | 9.1 | mV | extracted core |
| vocm against vdd/2 | at most 25 | 0.32 | 0.95 | 0.13 | mV | extracted core |
| Least Vds - Vdsat in the OTA, in hold | at least 50 | 69.1 | 50.8 | 74.1 | mV | extracted core |
| Power at 10 MS/s | at most 5 (tt) | 1.57 | 1.31 | 1.94 | mW | extracted core |
| Output noise, estimate (stretch) | at most 200 | 304 | 255 | 373 | uV rms | extracted core |
| Start-up after a 1 us supply ramp | at most 2 | 1.10 | 1.20 | 1.10 | us | extracted core |

The limits without a source in the specification (the boost window, common-mode levels, headroom, trim step and
vocm margin) are the project's own rows. The gain-boost crossovers lie between the hold loop's crossover and the
folding-node pole at every corner, at least 1.90 times the former and 6.9 times below the latter (row
boost_window). SFDR over 4 mismatch samples at tt_27C_1v80 was 85.8 to 89.4 dB.

With the tone on through calibration, the whole channel at tt_27C_1v80 (make typ) holds its 64 samples within
0.085 mV rms of an ideal sample-and-hold. The channel's output offset was 0.08 to 13.1 mV before trim and 0.002
to 0.43 mV after, over the 24 mismatch samples. Without mismatch the search ends on code 31, zero trim, at every
corner, with the OTA offset under 2 uV.

The noise figure is an estimate from two .noise runs (the charge sampled on Cs and the output noise in hold, with
the switches as their on-state devices), because ngspice has no periodic noise analysis. Its stretch limit is
missed at every corner. The aux amplifiers and the core's sinks give most of it (doc/notes/noise-aux-ff.md).

## Corners and crossings

The sign-off corners pair the slow devices with 1.62 V and -20 C and the fast ones with 1.98 V and 85 C.
`make crossings` runs each block's shortest bench at the other pairings of supply, temperature, process and
passives, and `doc/crossings.md` holds its table. At 85 C and 1.62 V the OTA's gain over the swing falls to
73.1 dB (slow devices) and 75.7 dB (fast devices), with the aux_p output cascode out of saturation, which the CI
run above also shows. These two cases are open items of the channel's configuration. The gain-boost loop margin
fell to 59.6 degrees at ff_m20C_1v98 and 59.2 degrees at ss_m20C_1v62 with the passives low. With 15 fF
on aux_p and 60 fF on aux_n it reads 63.5 and 63.2 degrees there, from `signoff sim` of boost_loop alone with the
extracted core (doc/notes/boost-margin-crossings.md). The whole crossings table has not been rerun since.
Every other figure held its row at every crossing.

![Spectrum of the 64 held samples of the typ bench, CI run of 6f2bbf6, extracted OTA core](typ_spectrum.png)

## Waveforms

These plots come from one `make plots` run at tt_27C_1v80 on 2026-12-24, on the design of commit f79ebf1
with the extracted OTA core, made by `scripts/datasheet_plots.py` from the run folders of the settle, loop, cal
and record benches.

The settling transient shows the differential output through the hold phase after the -0.6 to +0.6 V step,
with the 0.6 mV band and the read point 40 ns into hold.

![Settling transient, settle bench](settle_transient.png)

The hold loop crosses 0 dB at 138 MHz with 83.7 degrees of phase margin in that run. The bend above 300 MHz is the
gain-boost doublet, and the folding-node pole sits near 2.4 GHz.

![Hold-loop gain, loop bench](hold_loop_bode.png)

The calibration trace shows one search with no mismatch. en rises at 1.51 us, the OTA output is reset and
integrates in each 800 ns slot, and the comparator's decision at each strobe sets one bit. The code ends at 31,
which with the half-step element on is exact zero trim.

![Calibration trace, cal bench](cal_trace.png)

The record bench in that run held its 64 samples within 0.066 mV rms of an ideal sample-and-hold, with an
SFDR of 91.7 dB. Both are better than the CI figures at tt_27C_1v80 in the table above, which came from the
design before the auxiliary amplifiers' compensation was raised.

![Spectrum of the 64 held samples, record bench](record_spectrum.png)

## Area

Only the OTA core is drawn so far: 25.07 by 42.62 um, 1,068 um2 (ota_core.area_um2 of `signoff run
signoff/ota_core.toml` in the same CI run), with 246 fF of extracted wiring capacitance. The rest is an estimate.
Counted from the netlists by `scripts/area.py`, the channel holds 882 transistors with 1,605 um2 of gate area and
6,100 um2 of MIM capacitance. The plan's estimate with wiring is about 0.018 mm2.

![The drawn OTA core](ota_core_layout.png)
