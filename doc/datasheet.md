# kethold datasheet

kethold is a 10 MS/s fully differential sample-and-hold with start-up offset calibration, for the ADC of one
receive channel of a wearable ultrasound patch, on SKY130. This sheet describes the first-cut transistor design.
Every figure below is from the schematic with junction areas and estimated wire loads, run by `signoff run
signoff/kethold.toml` in the CI run of commit ef845e6. Nothing here is from an extracted layout yet, and the behavioural model is
not built.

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

The calibration logic `cal_sar` adds en (input, low holds it in reset with the code at mid-scale) and done
(output, calibration finished).

## Operation

While clk is high the bootstrapped input switches track the input onto 1.2 pF per side, the bottom plates sit at
vcmi (about 0.15 V), and the OTA outputs are shorted together. s1e opens about 0.3 to 0.8 ns before the input
switches, so the sample is taken by a switch at a fixed voltage. While clk is low the sampling capacitors flip
onto the outputs, and the gain-boosted folded-cascode OTA settles the held sample. The gain is one whatever the
capacitor ratio. A switched-capacitor CMFB keeps the output common mode at vdd/2.

When en rises the logic holds the channel in calibration. The OTA inputs stay at vcmi with no feedback. For each
of six bits the outputs are reset for 2 cycles, the OTA integrates its own offset for 5 cycles, and the StrongARM
comparator decides the bit. The trim DAC steers 0.42 uA units into one folding node or the other, and its top
five bits are thermometer-coded. A half-step element is on during the search and off afterwards, so the code
rounds to the nearest step. The search takes 50 cycles, 5.09 us from en to done.

## Performance

| Figure | Limit | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Unit |
|---|---|---|---|---|---|
| Settling error 40 ns into a 500 ns hold, -0.6 to +0.6 V step | at most 0.6 | 0.0005 | 0.0020 | 0.0010 | mV |
| OTA DC gain, least over +-0.3 V per side | at least 80 | 90.5 | 88.9 | 87.0 | dB |
| Hold-loop phase margin | at least 60 | 84.1 | 84.7 | 83.0 | deg |
| Hold-loop crossover | | 143 | 140 | 144 | MHz |
| Gain-boost loop phase margin, worse loop | at least 60 | 64.5 | 65.4 | 64.5 | deg |
| CMFB loop phase margin | at least 60 | 88.2 | 88.3 | 88.2 | deg |
| SFDR, 4.84375 MHz, 1.2 Vpp, 64 points | at least 62 | 87.5 | 85.9 | 82.7 | dB |
| Held-sample error against an ideal sample-and-hold | at most 1 | 0.084 | 0.080 | 0.113 | mV rms |
| Sampling instant after the falling clock edge, fitted | | 0.13 | 0.22 | 0.09 | ns |
| OTA offset after calibration, worst of 8 seeds | at most 0.6 | 0.42 | 0.25 | 0.45 | mV |
| Calibration time from en | at most 10 | 5.09 | 5.09 | 5.09 | us |
| Trim step at the OTA input | | 0.64 | 0.54 | 0.75 | mV |
| Power at 10 MS/s | at most 5 (tt) | 1.37 | 1.14 | 1.71 | mW |
| Output noise, estimate (stretch) | at most 200 | 200 | 122 | 358 | uV rms |
| Start-up after a 1 us supply ramp | at most 2 | open | 1.40 | 1.10 | us |

With the tone on through calibration, the whole channel at tt_27C_1v80 (make typ) holds its 64 samples within
0.35 mV rms of an ideal sample-and-hold. The channel's output offset was 0.008 to 11.0 mV before trim and 0.003 to
0.50 mV after, over the 24 mismatch samples. The start-up row is open because at tt_27C_1v80 the output common
mode still wanders by up to 15 mV from cycle to cycle at the end of the run.

The noise figure is an estimate from two .noise runs (the charge sampled on Cs and the output noise in hold, with
the switches as their on-state devices), because ngspice has no periodic noise analysis. Its stretch limit is
missed at tt and ff.

![Spectrum of the 64 held samples of make typ](typ_spectrum.png)

## Area

Only the OTA core is drawn so far: 25.07 by 42.62 um, 1,068 um2 (ota_core.area_um2 of `signoff run
signoff/ota_core.toml`). Counted from the netlists by `scripts/area.py`, the channel holds 870 transistors with
1,590 um2 of gate area and 5,600 um2 of MIM capacitance. The plan's estimate with wiring is about 0.018 mm2.
