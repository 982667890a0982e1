# kethold

kethold is a self-calibrating 10 MS/s fully differential sample-and-hold for SKY130. It is the front end of each
receive channel's ADC on a wearable ultrasound patch. It takes 1.2 Vpp differential through 50 ohm, samples it
on 1.2 pF per side with bootstrapped switches and bottom-plate sampling, and flips the sampling capacitors around
a gain-boosted folded-cascode OTA, so the held sample settles to 11 bits within one 49 ns hold phase into 1 pF per
output. At enable the channel trims its own offset. The OTA runs open loop with its inputs shorted, a StrongARM
comparator reads the sign of its integrated output, and a successive-approximation search sets a 6-bit current trim
at the folding nodes. The supply is 1.62 to 1.98 V and the temperature -20 to 85 C.

## Block diagram

```
             50 ohm                                 Cs 1.2 pF
  inp ──/\/\──► bootstrap (s1) ──┬── cin ──┤├── sump ──► ota ──► outp ──┬── 1 pF load
                                 │                     │                 ├── rst (bootstrap) to outn
                                 │                     └── s1e ── vcmi   ├── cmfb ──► ctrl of the ota
                                 └──── flip (s2, bootstrap) ─────────────┤
                                                                         └── comparator ──► cmp
  inn ── the same, mirrored, onto sumn and outn

  ota = ota_core + 2 aux_p + 2 aux_n        foldp, foldn ◄── trim_dac ◄── trim[5:0], half
  clk ──► clkgen ──► s1 s1e s2 rst cm1 cm2   clk, en, cmp ──► cal_sar ──► trim, half, cal, ores, strobe, done
  ibias ──► bias ──► OTA and aux biases, vfold, vsrc, vbctrl, vcmi (0.15 V), buffered vocm on the vcm pin
```

Every leaf is one hand-written SPICE subcircuit in `cells/` (the trim DAC and the phase generator are typed out by
the scripts beside them in `scripts/`). `cells/ota.sp` and `cells/kethold.sp` are the levels above. The search is
`rtl/cal_sar.sv`, simulated inside ngspice through d_cosim and Verilator.

## Results

The table is `spec/table.md` of the CI run of `signoff run signoff/kethold.toml` on commit ef845e6 (45 minutes
on 8 cores), the circuit as it stands. Every figure is from the schematic, with junction areas and estimated wire
loads, at the corners tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98, and over 8 fixed-seed mismatch samples at each
where a row says so. No figure is from an extracted layout or from the behavioural model yet. The start-up row
is shown as not measured because at tt_27C_1v80 a node was still moving at the end of the run. At ss_m20C_1v62
and ff_85C_1v98 it gave 1.40 and 1.10 us. It is open, as are the model rows and the noise stretch row, in
`signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error 40 ns into hold against its value at the end of a 500 ns hold, after a -0.6 to +0.6 V differential step | at most 0.6 | 0.002 | mV | ss_m20C_1v62 | 0.0005 | 0.002 | met on the schematic |
| OTA DC gain, least over a swing of +-0.3 V per side | at least 80 | 87.026 | dB | ff_85C_1v98 | 87.026 | 90.529 | met on the schematic |
| Hold-loop phase margin | at least 60 | 82.99 | deg | ff_85C_1v98 | 82.99 | 84.663 | met on the schematic |
| SFDR at 4.84375 MHz, 1.2 Vpp differential, 64-point record | at least 62 | 82.656 | dB | ff_85C_1v98 | 82.656 | 87.455 | met on the schematic |
| OTA input-referred offset after calibration, magnitude, fixed-seed mismatch | at most 0.6 | 0.45382 | mV | ff_85C_1v98 sample 7 | 0.011522 | 0.45382 | met on the schematic |
| Calibration done, from the rising edge of enable | at most 10 | 5.0904 | us | ss_m20C_1v62 | 5.0903 | 5.0904 | met on the schematic |
| Power from the supply and the bias input, 10 MS/s | at most 5 | 1.3709 | mW | tt_27C_1v80 | 1.3709 | 1.3709 | met on the schematic |
| SNDR over a 4096-point record, behavioural model | at least 60 |  | dB |  |  |  | not measured (stretch) |
| Differential output noise, rms, an estimate from .noise | at most 200 | 358.25 | uV | ff_85C_1v98 | 121.97 | 358.25 | missed on the schematic (stretch) |
| Channel output offset before trim, magnitude | no limit | 8.27 | mV | tt_27C_1v80 sample 1 | 0.00695 | 11.041 | measured on the schematic (stretch) |
| Channel output offset after trim, magnitude | no limit | 0.18332 | mV | tt_27C_1v80 sample 1 | 0.0032849 | 0.49968 | measured on the schematic (stretch) |
| Whole channel from enable, calibration through the logic with the tone on, then a 64-sample record: rms error of the held samples against an ideal sample-and-hold sampling at the fitted instant | at most 1 | 0.35173 | mV | tt_27C_1v80 | 0.35173 | 0.35173 | met on the schematic |
| 64-sample record: rms error of the held samples against an ideal sample-and-hold sampling at the fitted instant | at most 1 | 0.11257 | mV | ff_85C_1v98 | 0.080217 | 0.11257 | met on the schematic |
| Common-mode feedback loop phase margin, hold phase | at least 60 | 88.17 | deg | ff_85C_1v98 | 88.17 | 88.288 | met on the schematic |
| Gain-boost loop phase margin, worse of the two auxiliary loops | at least 60 | 64.464 | deg | tt_27C_1v80 | 64.464 | 65.358 | met on the schematic |
| From the end of a 1 us supply ramp, time until the output common mode and the cascode nodes stay within 10 mV of their final values | at most 2 |  | us |  |  |  | not measured |
| Behavioural model hold samples against the transistors, rms over the 64-sample record | at most 1 |  | mV |  |  |  | not measured |
| Self-checking logic bench around the model, failed checks | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow on sky130_fd_sc_hd | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 78.181 | ns | tt_27C_1v80 | 78.181 | 78.181 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.27932 | ns | tt_27C_1v80 | 0.27932 | 0.27932 | met |
| Running output common mode against vdd/2 with the CMFB clocked, magnitude | at most 25 | 11.428 | mV | ss_m20C_1v62 | 1.9802 | 11.428 | met on the schematic |
| Buffered vocm against vdd/2 while it feeds the switched CMFB load, magnitude | at most 25 | 22.221 | mV | ff_85C_1v98 | 21.189 | 22.221 | met on the schematic |
| Least Vds - Vdsat over the OTA's devices with the outputs at vocm | at least 50 | 51.236 | mV | ss_m20C_1v62 | 51.236 | 73.914 | met on the schematic |
| Trim step referred to the OTA input | at most 0.8 | 0.75464 | mV | ff_85C_1v98 | 0.54375 | 0.75464 | met on the schematic |
| Worst code-to-code step error of the trim DAC, fixed-seed mismatch | at most 0.15 | 0.11293 | step | tt_27C_1v80 sample 6 | 0.064125 | 0.11293 | met on the schematic |
| Comparator decides +-1 mV correctly at 0.8 and 1.0 V common mode | at least 1 | 1 |  | tt_27C_1v80 | 1 | 1 | met on the schematic |
| Worst Ron of the bootstrapped switches over 0.51 to 1.11 V | at most 100 | 62.62 | ohm | ss_m20C_1v62 | 52.443 | 62.62 | met on the schematic |
| A higher trim code raises outp against outn, as the search assumes | at least 1 | 1 |  | tt_27C_1v80 | 1 | 1 | met on the schematic |
| The logic in d_cosim: the code found with cmp held low | at least 63 | 63 |  | tt_27C_1v80 | 63 | 63 | met |
| The logic in d_cosim: the code found with cmp held high | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |

## Tools

The project needs the following on the machine: ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog,
Yosys and the OpenROAD flow (`$FLOW_HOME`), the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`. `signoff` is the project's sign-off command. It runs every bench at the typical,
slow and fast corners and the mismatch samples, and holds each figure to the limits of the specification. Its last
line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is
on the list of open items, `signoff/pending`, which CI prints.

## Use

```
make typ      # the whole channel at 27 C and 1.8 V: calibration with the tone on, then a 64-sample record
make check    # the tests, then signoff run signoff/kethold.toml
```

Both do their own set-up on a fresh machine (Python packages, the d_cosim library of the logic). `make typ`
writes the spectrum of its record to `build/typ_spectrum.png`. `make cal` runs the calibration bench at the
typical corner, and `make corners` the whole sign-off. `make crossings` runs each block's shortest bench at the
crossings of supply, temperature, process and passives that the three corners leave out (`crossings/kethold.toml`,
outside CI) and writes `doc/crossings.md`. `make layout` draws the OTA core with `scripts/layout_ota_core.py`, runs
`signoff run signoff/ota_core.toml` (DRC, LVS, extraction and the DC gain on the extracted core) and prints settle
and the hold loop's margin and crossover at the typical corner with the extracted core beside the schematic's.
`make model-sndr` is not built yet and says so.
