# kethold datasheet

kethold is a 10 MS/s fully differential sample-and-hold with start-up offset calibration, for the ADC of one
receive channel of a wearable ultrasound patch, on SKY130. This sheet describes the transistor design with its
OTA core drawn. Unless a paragraph says otherwise, every figure comes from `signoff run signoff/kethold.toml` in
the CI run of commit aba8361, which passed (SIGNOFF PASS, 57.0 minutes for the whole of CI on 8 cores, and 47.7
minutes with the same figures in a second run of the same commit; README, Results). Figures of benches that hold the OTA
core are from its extracted netlist, with every other block as its schematic with junction areas and estimated
wire loads. The trim DAC, comparator, switch and vocm buffer figures are from the schematic alone. The
behavioural model's figures come from the model bench of the same run, with its parameters simulated at each
corner on the extracted core.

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
with the half-step element on) and done (output, calibration finished). en must be held low until vdd and clk
are up, because the logic has no power-on reset. Each rise of en then runs one calibration.

## Operation

While clk is high the bootstrapped input switches track the input onto 2.4 pF per side, the bottom plates sit at
vcmi (about 0.1 V), and the OTA outputs are shorted together. s1e opens about 0.3 to 0.8 ns before the input
switches, so the sample is taken by a switch at a fixed voltage. While clk is low the sampling capacitors flip
onto the outputs, and the gain-boosted folded-cascode OTA settles the held sample. A 1.5 pF capacitor across
the OTA outputs limits the noise of the differential mode, and the output reset clears it in every sample phase. The gain is one whatever the
capacitor ratio. A switched-capacitor CMFB keeps the output common mode at vdd/2.

When en rises the logic holds the channel in calibration. The OTA inputs stay at vcmi with no feedback. For each
of six bits the outputs are reset for 2 cycles, the OTA integrates its own offset for 5 cycles, and the StrongARM
comparator decides the bit. The trim DAC is sign-magnitude. From code 32 up it steers code - 31 units of about
1.8 uA into foldp, up to code 31 it steers 31 - code units into foldn, and it dumps every unit it does not use to
vss, so at zero trim no trim current sits on the folding nodes. The half-step element is half a unit. It sits on
foldn during the search, so every decision threshold lies half a step between two final levels, and it is dumped
in reset and after done, which moves the trim half a step up, so the final levels include zero and the kept code
rounds to the nearest step. en reaches the search through a two-flop synchronizer, which its fall clears at once,
so the search starts two cycles after en rises and takes 50 cycles more. done rises on the 53rd clock edge after
en, 5.29 us after it in the cal bench at ss_m20C_1v62. The logic keeps the code until en falls. The code does
not follow temperature or supply, so en is to be taken low and raised again after either has changed.

## Performance

| Figure | Limit | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Unit | View |
|---|---|---|---|---|---|---|
| Settling error 40 ns into a 500 ns hold, -0.6 to +0.6 V step | at most 0.6 | 0.0007 | 0.0003 | 0.0009 | mV | extracted core |
| Settling error 20 ns into the hold, the same step | at most 0.6 | 0.070 | 0.231 | 0.034 | mV | extracted core |
| OTA DC gain, least over +-0.3 V per side | at least 80 | 93.7 | 93.6 | 89.3 | dB | extracted core |
| OTA DC gain at 85 C and 1.62 V, nominal devices | at least 80 | | 86.1 | 83.4 | dB | extracted core |
| OTA DC gain at 85 C and 1.62 V, least of 4 mismatch samples | at least 80 | | 84.5 | 82.8 | dB | extracted core |
| Hold-loop phase margin | at least 60 | 85.7 | 85.8 | 85.5 | deg | extracted core |
| Hold-loop crossover | | 88.8 | 87.7 | 89.6 | MHz | extracted core |
| Gain-boost crossovers, aux_p and aux_n, in the hold loop | | 224, 210 | 229, 207 | 215, 208 | MHz | extracted core |
| Folding-node and PMOS cascode-source poles without the boost | | 1,733, 1,649 | 1,555, 1,495 | 1,778, 1,671 | MHz | extracted core |
| Gain-boost loop phase margin, worse loop over the swing | at least 60 | 67.7 | 69.0 | 67.4 | deg | extracted core |
| CMFB loop phase margin | at least 60 | 85.1 | 86.1 | 84.8 | deg | extracted core |
| vocm buffer loop phase margin | at least 60 | 75.8 | 69.8 | 86.1 | deg | schematic |
| SFDR, 4.84375 MHz, 1.2 Vpp, 64 points | at least 62 | 88.4 | 84.6 | 84.2 | dB | extracted core |
| Held-sample error against an ideal sample-and-hold | at most 1 | 0.081 | 0.118 | 0.099 | mV rms | extracted core |
| Sampling instant after the falling clock edge, fitted | | -0.098 | -0.056 | -0.123 | ns | extracted core |
| OTA offset after calibration, at the temperature and supply of the calibration, worst of 8 seeds | at most 0.6 | 0.34 | 0.24 | 0.31 | mV | extracted core |
| Calibration time from en | at most 10 | 5.29 | 5.29 | 5.29 | us | extracted core |
| Trim step at the OTA input | at most 0.8 | 0.60 | 0.52 | 0.69 | mV | extracted core |
| Running output common mode against vdd/2 | at most 25 | 10.8 | 4.5 | 15.4 | mV | extracted core |
| vocm against vdd/2 | at most 25 | 0.10 | 0.66 | 0.09 | mV | extracted core |
| Least Vds - Vdsat in the OTA, in hold | at least 50 | 91.4 | 71.9 | 100.4 | mV | extracted core |
| Least Vds - Vdsat at 85 C and 1.62 V, nominal and least of 4 mismatch samples | at least 50 | | 88.0, 66.8 | 92.7, 60.0 | mV | extracted core |
| Power at 10 MS/s | at most 5 (tt) | 2.97 | 2.59 | 3.48 | mW | extracted core |
| Output noise, estimate (stretch) | at most 200 | 164 | 142 | 193 | uV rms | extracted core |
| Start-up after a 1 us supply ramp | at most 2 | 1.30 | 1.40 | 1.30 | us | extracted core |

The limits without a source in the specification (the boost window, common-mode levels, headroom, trim step,
settling 20 ns into the hold and vocm margin) are the project's own rows. The gain-boost crossovers lie between
the hold loop's crossover and the poles of the nodes that their loops hold at every corner, at least 2.30 times
the former (row boost_window). The settling error is read from two values that the bench resolves to 0.1 uV.
SFDR over 4 mismatch samples at tt_27C_1v80 was 83.9 to 88.9 dB. At 85 C and 1.62 V over 4 mismatch samples the
OTA's gain is at least 82.8 dB and its headroom at least 59.97 mV, since vfold comes from one wide diode and aux_p
has longer mirror cascodes (doc/notes/ota-crossing-mismatch.md).

The typ bench, the whole channel at tt_27C_1v80 with the tone on through calibration, held its 64 samples within
0.123 mV rms of an ideal sample-and-hold, with 86.5 dB of SFDR, after the search found code 31. The channel's
output offset was 0.89 to 8.16 mV before trim and 0.030 to 0.38 mV after, over the 24 mismatch samples of this
run's cal bench.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The hold part comes from a
.noise run of the channel in hold, with the switches as their on-state devices, and the sampled part from the
charge that bottom-plate sampling freezes on Cs, kT (Cs + Cb) / Cs^2 per side with Cs and Cb measured in the
deck. The core's sinks and the aux amplifiers give most of it (doc/notes/noise-quieter-ota.md).

![Spectrum of the 64 held samples of the typ bench after calibration, CI run of aba8361, extracted OTA core](typ_spectrum.png)

## Behavioural model

`model/kethold_channel.sv` holds each sample as

    y = (1 - 1/(A beta)) x (1 - exp(-t_h/tau)) + a3 x^3 + v_res + n

with the DC gain A, feedback factor beta, time constant tau, hold time t_h, third-order term a3, residual offset
v_res and noise n, and it answers the calibration logic's strobes so that `rtl/cal_sar.sv` runs its search against
it. The model bench simulates the sampler, ota_gain, settle, trim_step and noise decks and the transistor record at
the corner, takes the parameters from them, and compares the model's 64 held samples with the transistors'
(doc/model.md). The table is from the CI run of aba8361.

| Figure | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Unit |
|---|---|---|---|---|
| Model against the transistors, rms | 0.081 | 0.297 | 0.101 | mV |
| SNDR of the model, 4096 points, noise on | 68.3 | 69.5 | 66.9 | dB |
| SFDR of the model | 92.7 | 86.6 | 91.3 | dB |
| ENOB of the model | 11.06 | 11.25 | 10.82 | bit |
| gain_db (ota_gain) | 93.75 | 93.58 | 89.30 | dB |
| beta (sampler) | 0.9532 | 0.9534 | 0.9530 | |
| tau_ns (settle) | 1.679 | 1.669 | 1.664 | ns |
| trim_step_mv (trim_step) | 0.601 | 0.517 | 0.694 | mV |
| a3 (record) | -1.5e-4 | 4.6e-4 | 1.1e-4 | V/V^3 |
| noise_uv (noise, estimate) | 164 | 142 | 193 | uV |
| sample_delay_ns (sampler) | -0.102 | -0.076 | -0.126 | ns |

The model's SNDR is set almost entirely by the noise estimate. Most of the disagreement with the transistors
comes from the sampling instant, which the sampler bench gives 4 to 22 ps earlier than the instant fitted to the
record (doc/notes/model-sample-instant.md).

![Spectrum of 4096 held samples of the model, parameters from tt_27C_1v80, signoff sim of the model bench on 48e56b2](model_spectrum.png)

## Corners and crossings

The sign-off corners pair the slow devices with 1.62 V and -20 C and the fast ones with 1.98 V and 85 C.
`make crossings` runs each block's shortest bench at the other pairings of supply, temperature, process and
passives, and `doc/crossings.md` holds its table. That table is from a run on commit c990b16, the first-cut OTA,
and `make crossings` has not been run on the quieter OTA. On the present cells the running output common mode
fails its 25 mV row at ss_m20C_1v62_rclow. The pairing of 85 C with 1.62 V, where the first cut
ran short of headroom, is held in every CI run by the rows at 85 C and 1.62 V on slow and fast devices, nominal
and over 4 mismatch samples, all met (doc/notes/ota-crossing-mismatch.md).

## Waveforms

These plots come from the run folders of the settle, loop, cal and record benches at tt_27C_1v80 in the CI run
of aba8361, with the extracted OTA core, drawn by `scripts/datasheet_plots.py` (`make plots` draws the same
figures from a `signoff sim` run of those benches).

The settling transient shows the differential output through the hold phase after the -0.6 to +0.6 V step,
with the 0.6 mV band and the read point 40 ns into hold. The run read 0.070 mV 20 ns into hold.

![Settling transient, settle bench](settle_transient.png)

The hold loop crosses 0 dB at 88.7 MHz with 85.7 degrees of phase margin. The gain-boost loops cross near 210 to
224 MHz, and the folding-node pole sits near 1.73 GHz.

![Hold-loop gain, loop bench](hold_loop_bode.png)

The calibration trace shows one search with no mismatch. en rises at 1.51 us, the OTA output is reset and
integrates in each 800 ns slot, and the comparator's decision at each strobe sets one bit. The code ends at 31,
which with the half-step element on is exact zero trim.

![Calibration trace, cal bench](cal_trace.png)

The record bench in that run gave 0.081 mV rms against an ideal sample-and-hold and 88.4 dB of SFDR.

![Spectrum of the 64 held samples, record bench](record_spectrum.png)

## Area

Only the OTA core is drawn so far: 44.38 by 53.13 um, 2,358 um2 (ota_core.area_um2 of `signoff run
signoff/ota_core.toml`, CI run of aba8361). The rest is an estimate. Counted from the netlists by
`scripts/area.py`, the channel holds 1,054 transistors with 2,010 um2 of gate area and 8,166 um2 of MIM
capacitance, of which the two Cs banks of 2.4 pF take about 2,330 um2 and the 1.5 pF across the OTA outputs
751 um2.

![The drawn OTA core](ota_core_layout.png)
