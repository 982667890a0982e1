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
   inp ─50Ω─► bootstrap s1 ──┬── Cs 1.2 pF ──┬── sump ──► ota inp          outp ──┬── 1 pF
                             │               └─ s1e ── vcmi (0.15 V)             ├── reset (rst)
                             └──── flip s2 (bootstrap) ───────────────────────► outp ├── cmfb ──► ctrl
   inn ─50Ω─► the same, mirrored ─────────────────────────────────────────────► outn ├── comparator ──► cmp
                                                                                    │
   ota = ota_core + 2 aux_p + 2 aux_n     foldp/foldn ◄── trim_dac ◄── trim[5:0], half
   clk ──► clkgen ──► s1 s1e s2 rst cm1 cm2        cmp, clk, en ──► cal_sar ──► trim half cal ores strobe done
   ibias ──► bias ──► OTA and aux biases, vfold, vsrc, vbctrl, vcmi, buffered vocm (the vcm pin)
```

Every leaf is one hand-written SPICE subcircuit in `cells/` (the trim DAC and the phase generator are typed out by
the scripts beside them in `scripts/`). `cells/ota.sp` and `cells/kethold.sp` are the levels above. The search is
`rtl/cal_sar.sv`, simulated inside ngspice through d_cosim and Verilator.

## Results

RESULTS_TABLE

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
typical corner, and `make corners` the whole sign-off. `make layout` and `make model-sndr` are not built yet and
say so.
