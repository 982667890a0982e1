# kethold

kethold is a self-calibrating 10 MS/s fully differential sample-and-hold for SKY130. It is the front end of each
receive channel's ADC on a wearable ultrasound patch. It takes 1.2 Vpp differential through 50 ohm, samples it
on 2.4 pF per side with bootstrapped switches and bottom-plate sampling, and flips the sampling capacitors around
a gain-boosted folded-cascode OTA, so the held sample settles to 11 bits within one 49 ns hold phase into 1 pF per
output. At enable the channel trims its own offset. The OTA runs open loop with its inputs shorted, a StrongARM
comparator reads the sign of its integrated output, and a successive-approximation search sets a 6-bit sign-magnitude current trim
at the folding nodes. The supply is 1.62 to 1.98 V and the temperature -20 to 85 C.

## Block diagram

```
             50 ohm                                 Cs 2.4 pF
  inp ──/\/\──► bootstrap (s1) ──┬── cin ──┤├── sump ──► ota ──► outp ──┬── 1 pF load
                                 │                     │                 ├── rst (bootstrap) to outn
                                 │                     └── s1e ── vcmi   ├── cmfb ──► ctrl of the ota
                                 └──── flip (s2, bootstrap) ─────────────┤
                                                                         └── comparator ──► cmp
  inn ── the same, mirrored, onto sumn and outn

  ota = ota_core + 2 aux_p + 2 aux_n + Cx   foldp, foldn ◄── trim_dac ◄── trim[5:0], half
  clk ──► clkgen ──► s1 s1e s2 rst cm1 cm2   clk, en, cmp ──► cal_sar ──► trim, half, cal, ores, strobe, done
  ibias ──► bias ──► OTA and aux biases, vfold, vsrc, vbctrl, vcmi (0.1 V), buffered vocm on the vcm pin
```

Every leaf is one hand-written SPICE subcircuit in `cells/` (the trim DAC and the phase generator are typed out by
the scripts beside them in `scripts/`). `cells/ota.sp` and `cells/kethold.sp` are the levels above. The search is
`rtl/cal_sar.sv`, simulated inside ngspice through d_cosim and Verilator.

The OTA core is drawn by `scripts/layout_ota_core.py`, one klayout.db script with the input pair in common
centroid, interdigitated sinks and output sources with dummies, mirrored cascodes and guard rings. It is checked
on its own by `signoff/ota_core.toml` (DRC in KLayout and Magic, LVS in netgen, capacitance extraction), and
every channel bench that holds the core simulates its extracted netlist.

![The drawn OTA core](doc/ota_core_layout.png)

## Results

The table is `spec/table.md` of the CI run of `signoff run signoff/kethold.toml` on commit aba8361, which passed:
SIGNOFF PASS for kethold and for ota_core, with signoff/pending empty. The whole of CI took 57.0 minutes on 8 cores;
a second whole CI run of the same commit passed in 47.7 minutes with the same figures (`doc/notes/ci-time.md`). The rows are at the corners tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98, and over
fixed-seed mismatch samples where a row says so. The View column says what was simulated. In rows marked
"extracted core" the bench holds the OTA core, and the core is its extracted netlist from the drawn layout while
every other block is its schematic with junction areas and estimated wire loads. Rows marked "schematic" hold no
OTA core, and rows marked "model" are figures of the behavioural model (`doc/model.md`), whose parameters come
from block decks on the extracted core at the same corner. signoff's own status column reads "on the schematic"
for every row of this configuration, but the netlists in the run folders hold the extracted core. The rows at 85 C
and 1.62 V are crossings that the three corners leave out (`doc/notes/ota-hot-low-supply.md`,
`doc/notes/ota-crossing-mismatch.md`).

Every row is met, the noise stretch row among them (142 to 193 uV, estimates). The drawn core passes its own
`signoff run signoff/ota_core.toml` in the same CI run (DRC, LVS, and the DC gain on the extracted core,
2,358 um2), and the four planted faults were caught. Two aims of the plan are still missed: the noise is 164 uV at
tt_27C_1v80 against an aim of 150 uV and 193 uV at ff_85C_1v98 against 169 uV (`doc/notes/noise-quieter-ota.md`),
and the headroom at 85 C and 1.62 V on fast devices is 59.97 mV on its worst mismatch sample, against a row of
50 mV and the 60 mV that the corners keep.

| Row | Limit | Worst | Unit | Where | Least | Greatest | View | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Output error 40 ns into hold against its value at the end of a 500 ns hold, after a -0.6 to +0.6 V differential step | at most 0.6 | 0.0009 | mV | ff_85C_1v98 | 0.0003 | 0.0009 | extracted core | met on the schematic |
| OTA DC gain, least over a swing of +-0.3 V per side | at least 80 | 89.296 | dB | ff_85C_1v98 | 89.296 | 93.745 | extracted core | met on the schematic |
| Hold-loop phase margin | at least 60 | 85.5 | deg | ff_85C_1v98 | 85.5 | 85.824 | extracted core | met on the schematic |
| SFDR at 4.84375 MHz, 1.2 Vpp differential, 64-point record | at least 62 | 84.235 | dB | ff_85C_1v98 | 84.235 | 88.432 | extracted core | met on the schematic |
| OTA input-referred offset after calibration, magnitude, fixed-seed mismatch | at most 0.6 | 0.33583 | mV | tt_27C_1v80 sample 6 | 0.00054095 | 0.33583 | extracted core | met on the schematic |
| Calibration done, from the rising edge of enable | at most 10 | 5.2904 | us | ss_m20C_1v62 | 5.2903 | 5.2904 | extracted core | met on the schematic |
| Power from the supply and the bias input, 10 MS/s | at most 5 | 2.9722 | mW | tt_27C_1v80 | 2.9722 | 2.9722 | extracted core | met on the schematic |
| SNDR over a 4096-point record, behavioural model | at least 60 | 66.922 | dB | ff_85C_1v98 | 66.922 | 69.471 | model | met on the schematic (stretch) |
| Differential output noise, rms, an estimate from .noise | at most 200 | 192.58 | uV | ff_85C_1v98 | 142.39 | 192.58 | extracted core | met on the schematic (stretch) |
| Channel output offset before trim, magnitude | no limit | 1.1963 | mV | tt_27C_1v80 sample 1 | 0.89007 | 8.1612 | extracted core | measured on the schematic (stretch) |
| Channel output offset after trim, magnitude | no limit | 0.1202 | mV | tt_27C_1v80 sample 1 | 0.030281 | 0.38455 | extracted core | measured on the schematic (stretch) |
| Whole channel from enable, calibration through the logic with the tone on, then a 64-sample record: rms error of the held samples against an ideal sample-and-hold sampling at the fitted instant | at most 1 | 0.12255 | mV | tt_27C_1v80 | 0.12255 | 0.12255 | extracted core | met on the schematic |
| 64-sample record: rms error of the held samples against an ideal sample-and-hold sampling at the fitted instant | at most 1 | 0.1183 | mV | ss_m20C_1v62 | 0.080752 | 0.1183 | extracted core | met on the schematic |
| Common-mode feedback loop phase margin, hold phase | at least 60 | 84.755 | deg | ff_85C_1v98 | 84.755 | 86.088 | extracted core | met on the schematic |
| Gain-boost loop phase margin, worse of the two auxiliary loops | at least 60 | 67.436 | deg | ff_85C_1v98 | 67.436 | 69.013 | extracted core | met on the schematic |
| From the end of a 1 us supply ramp, time until the output common mode and the cascode nodes stay within 10 mV of their final values | at most 2 | 1.3991 | us | ss_m20C_1v62 | 1.2991 | 1.3991 | extracted core | met on the schematic |
| Behavioural model hold samples against the transistors, rms over the 64-sample record | at most 1 | 0.2973 | mV | ss_m20C_1v62 | 0.081122 | 0.2973 | model | met on the schematic |
| Self-checking logic bench around the model, failed checks | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | logic | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | logic | met |
| Routing violations after the stock OpenROAD flow on sky130_fd_sc_hd | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | logic | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 77.928 | ns | tt_27C_1v80 | 77.928 | 77.928 | logic | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.15668 | ns | tt_27C_1v80 | 0.15668 | 0.15668 | logic | met |
| SFDR at 4.84375 MHz, 1.2 Vpp differential, 64-point record, fixed-seed mismatch | at least 62 | 83.9 | dB | tt_27C_1v80 sample 3 | 83.9 | 88.914 | extracted core | met on the schematic |
| Least Vds - Vdsat over the OTA's devices in hold at 85 C and 1.62 V on slow and fast devices over mismatch, outputs at the running common mode | at least 50 | 59.974 | mV | ff_85C_1v98 temp=85 vdd=1.62 sample 1 | 59.974 | 85.877 | extracted core | met on the schematic |
| OTA DC gain at 85 C and 1.62 V on slow and fast devices over mismatch, least over a swing of +-0.3 V per side | at least 80 | 82.786 | dB | ff_85C_1v98 temp=85 vdd=1.62 sample 4 | 82.786 | 87.948 | extracted core | met on the schematic |
| Running output common mode against vdd/2 with the CMFB clocked, magnitude | at most 25 | 15.415 | mV | ff_85C_1v98 | 4.5352 | 15.415 | extracted core | met on the schematic |
| Buffered vocm against vdd/2 while it feeds the switched CMFB load, magnitude | at most 25 | 0.6613 | mV | ss_m20C_1v62 | 0.0895 | 0.6613 | extracted core | met on the schematic |
| Least Vds - Vdsat over the OTA's devices in hold, with the outputs at the running common mode of the clocked CMFB | at least 50 | 71.899 | mV | ss_m20C_1v62 | 71.899 | 100.45 | extracted core | met on the schematic |
| OTA DC gain at 85 C and 1.62 V on slow and fast devices, least over a swing of +-0.3 V per side | at least 80 | 83.385 | dB | ff_85C_1v98 temp=85 vdd=1.62 | 83.385 | 86.149 | extracted core | met on the schematic |
| Least Vds - Vdsat over the OTA's devices in hold at 85 C and 1.62 V on slow and fast devices, outputs at the running common mode | at least 50 | 87.955 | mV | ss_m20C_1v62 temp=85 vdd=1.62 | 87.955 | 92.652 | extracted core | met on the schematic |
| Trim step referred to the OTA input | at most 0.8 | 0.69416 | mV | ff_85C_1v98 | 0.51717 | 0.69416 | extracted core | met on the schematic |
| Worst code-to-code step error of the trim DAC, fixed-seed mismatch | at most 0.15 | 0.054875 | step | tt_27C_1v80 sample 5 | 0.02863 | 0.054875 | schematic | met on the schematic |
| Comparator decides +-1 mV correctly at 0.8 and 1.0 V common mode | at least 1 | 1 |  | tt_27C_1v80 | 1 | 1 | schematic | met on the schematic |
| Worst Ron of the bootstrapped switches over 0.51 to 1.11 V | at most 100 | 62.62 | ohm | ss_m20C_1v62 | 52.443 | 62.62 | schematic | met on the schematic |
| A higher trim code raises outp against outn, as the search assumes | at least 1 | 1 |  | tt_27C_1v80 | 1 | 1 | extracted core | met on the schematic |
| The logic in d_cosim: the code found with cmp held low | at least 63 | 63 |  | tt_27C_1v80 | 63 | 63 | logic | met |
| The logic in d_cosim: the code found with cmp held high | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | logic | met |
| Each gain-boost crossover against the window from the hold-loop crossover to the pole of the node its loop holds (folding node for aux_p, PMOS cascode source for aux_n), least ratio (above 1 inside) | at least 1 | 2.3238 |  | ff_85C_1v98 | 2.3238 | 2.371 | extracted core | met on the schematic |
| Output error 20 ns into hold against its value at the end of a 500 ns hold, after a -0.6 to +0.6 V differential step | at most 0.6 | 0.2311 | mV | ss_m20C_1v62 | 0.0337 | 0.2311 | extracted core | met on the schematic |
| Half-step element against a code step, positive where it moves the trim as a higher code does | at least 0.4, at most 0.6 | 0.50014 | step | ss_m20C_1v62 | 0.50006 | 0.50014 | schematic | met on the schematic |
| vocm buffer loop phase margin, unity gain into its decoupling and the CMFB refresh capacitors | at least 60 | 69.791 | deg | ss_m20C_1v62 | 69.791 | 86.077 | schematic | met on the schematic |


## Tools

The project needs the following on the machine: ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog,
Yosys and the OpenROAD flow (`$FLOW_HOME`), Magic, Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3
with the packages in `requirements.txt`, and `signoff`. `signoff` is the project's sign-off command. It runs every bench at the typical,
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
`make plots` runs settle, loop, cal and record at the typical corner and redraws the datasheet's waveform
plots with `scripts/datasheet_plots.py`. `make model-sndr` runs the model bench at the typical corner (the block decks that give the behavioural model's
parameters, the transistor record and the model against it), then prints the SNDR, SFDR and ENOB of a 4096-point
record on the model and writes its spectrum to `build/model_spectrum.png` (`doc/model.md`).
