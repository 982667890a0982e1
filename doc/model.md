# Behavioural model

`model/kethold_channel.sv` is a real-number model of one channel for Icarus. It stands in for the transistors
where a record is too long for ngspice, such as the 4096-point spectrum, and it answers the calibration logic's
strobes, so the search in `rtl/cal_sar.sv` runs against it unchanged. Each falling clock edge takes the
differential input x a time t_s later, and the held output is

    y = (1 - 1/(A beta)) x (1 - exp(-t_h/tau)) + a3 x^3 + v_res + n

Here A is the OTA's DC gain, beta the hold loop's feedback factor, tau the hold loop's time constant and t_h the
time from the start of hold to the read point. v_res is the OTA's offset left after trim, referred to the output
as (offset + polarity x step x (code - 31.5 + half/2)) / beta, and n is a fixed-seed Gaussian term with the rms
noise of a held sample. While cal is high the model holds no samples, and each rising strobe sets cmp when that
same trimmed offset is positive, which is the sign convention of the search and of the trim_step bench.

## Ports

| Port | Direction | Use |
|---|---|---|
| clk | input | high is sample, the falling edge starts hold |
| vin | input, real | differential input in V |
| trim[5:0], half, cal, strobe | input | from cal_sar |
| cmp | output | comparator decision, set on the rising strobe |
| vout | output, real | held differential output in V, set at the sampling instant |

## Where each parameter comes from

The model bench (`scripts/model_bench.py`, the bench `model` in `signoff/kethold.toml`) runs these decks one
after another at the corner, each through the header and netlist that signoff gives it, so the OTA core is its
extracted netlist:

| Parameter | Deck | How it is read |
|---|---|---|
| sample_delay_ns | sampler | charge frozen on the sum nodes for a ramp through zero at the falling clock edge |
| beta | sampler | ratio by which the sum nodes follow the top plates between the s1e and s1 edges |
| hold_ns | sampler | half period less 1 ns of read point, less the delay from the clock edge to s2 |
| gain_db | ota_gain | least DC gain over +-0.3 V per side |
| tau_ns | settle | exponential fitted to the error of the -0.6 to +0.6 V step from 10 mV down to 20 uV |
| trim_step_mv, trim_polarity | trim_step | short-circuit output current over the code range against gm |
| offset_mv | trim_step | output current halfway between codes 0 and 63 (zero trim) against gm |
| noise_uv | noise | the .noise estimate of sampling and hold, combined by analysis.noise |
| a3 | record | third harmonic of the transistor record in phase with the fundamental |

The time constant comes from the settle deck rather than the loop deck because it costs about 1.5 minutes of CPU
against 5 to 6, and a fit of the settling tail is what the model's exponential stands for. The loop deck's
crossover gives a similar figure: 88 MHz at tt in the CI run of commit 94b8b27 is 1.8 ns. Note that with 47 ns
of hold and a time constant under 2 ns the settling term is below 1e-10 of x, so tau only matters for a hold
that is much shorter. At nominal the circuit is symmetric and the OTA offset at zero trim is a few nV.

The sampling instant is not fitted to the record that the model is compared with. The sampler bench gives it 13
to 17 ps earlier than the instant fitted to the record (`doc/notes/model-sample-instant.md` explains the part
that we found), which is most of the model's disagreement.

The bench then simulates the transistor record (benches/record.sp, 64 samples of a 4.84375 MHz full-scale tone,
logic held in reset at code 31 with the half step on), reads its held samples as analysis.record does (1 ns
before the end of each hold), and runs the model on the same tone and clock with its noise off and the logic in
reset. agree_rms_mv is the rms of the model's held samples minus the transistors' over those 64 samples. Last it
runs the model with noise on through the start-up search and a 4096-point record at 1983/4096 of 10 MS/s
(4.8413 MHz, 1.2 Vpp), and prints its SNDR, SFDR and ENOB. One run costs 11 to 16 CPU minutes on this shared
machine, most of it the transistor record.

## Figures

These come from `signoff sim signoff/kethold.toml model --corner CORNER` on commit 48e56b2 (OTA core extracted,
every other block its schematic), run one corner at a time, not in a whole CI run. In the CI run of 94b8b27 the
bench gave no value at any corner, because the model could not sample before the falling edge (see Running it).
agree_rms_mv compares the model with the transistors, and the SNDR, SFDR and ENOB are the model's.

| Figure | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Unit |
|---|---|---|---|---|
| agree_rms_mv (model against extracted-core record, at most 1) | 0.108 | 0.291 | 0.083 | mV |
| sndr_db (model, 4096 points, at least 60, stretch) | 68.40 | 69.64 | 66.95 | dB |
| sfdr_db (model) | 92.4 | 94.0 | 91.4 | dB |
| enob (model) | 11.07 | 11.28 | 10.83 | bit |
| gain_db | 92.54 | 92.65 | 87.79 | dB |
| beta | 0.9533 | 0.9534 | 0.9530 | |
| tau_ns | 1.695 | 1.721 | 1.654 | ns |
| hold_ns | 47.24 | 45.93 | 47.78 | ns |
| trim_step_mv | 0.596 | 0.510 | 0.695 | mV |
| trim_polarity | 1 | 1 | 1 | |
| offset_mv | -2.9e-5 | -4.9e-5 | -2.7e-5 | mV |
| a3 | 1.8e-4 | -6.7e-5 | -9.6e-5 | V/V^3 |
| noise_uv (estimate from .noise) | 162.3 | 140.9 | 192.0 | uV |
| sample_delay_ns (sampler bench) | -0.102 | -0.076 | -0.126 | ns |
| sampling instant fitted to the record, for comparison | -0.097 | -0.054 | -0.122 | ns |
| search code after start-up | 31 | 31 | 31 | |
| CPU of the whole bench | 12.2 | 11.8 | 12.3 | min |

The SNDR is set almost entirely by the noise term. At ff the noise estimate (192 uV) leaves 67.0 dB.

After the change of the bias and aux_p that brought the OTA rows at 85 C and 1.62 V over mismatch in, the CI run
of aba8361 (extracted core, a whole CI run that passed) gave, at tt, ss and ff: agree_rms_mv 0.081, 0.297 and
0.101 mV; sndr_db 68.3, 69.5 and 66.9 dB; sfdr_db 92.7, 86.6 and 91.3 dB; enob 11.06, 11.25 and 10.82; gain_db
93.75, 93.58 and 89.30; tau_ns 1.679, 1.669 and 1.664; a3 -1.5e-4, 4.6e-4 and 1.1e-4; noise_uv 163.8, 142.4 and
192.6 (estimates); and search code 31 at each. The bench reported 21 to 24 minutes of CPU a corner with eight runs
sharing the machine. The ss agreement, 0.297 mV, is the largest of the three, and there the sampler bench's
instant (-0.076 ns) is 20 ps earlier than the one fitted to the record (-0.056 ns), also the largest gap of the
three (`doc/notes/model-sample-instant.md`).

## Running it

`make model-sndr` runs the bench at tt_27C_1v80, prints the SNDR, SFDR and ENOB of the model's 4096-point record
and writes its spectrum to `build/model_spectrum.png`. Its run on the branch that added the bench, before
the later bias change, took 16.1 CPU minutes. The model's own testbench can also be run by hand:

    iverilog -g2012 -o build/record_tb.vvp model/record_tb.sv model/kethold_channel.sv rtl/cal_sar.sv
    vvp -n build/record_tb.vvp +gain_db=90.7 +beta=0.91 +tau_ns=1.08 +hold_ns=47.2 +trim_step_mv=0.645 \
        +trim_polarity=1 +offset_mv=3.3 +a3=1.3e-4 +noise_uv=304 +sample_delay_ns=0.122 +seed=1 \
        +points=4096 +bin=1983 +noise=1 +search=1 +out=build/model_record.txt

Every model parameter must be given, and the bench stops otherwise. The options are points, bin (the tone is
bin/points of 10 MS/s), amplitude_v (differential peak, 0.6 by default), noise (0 turns n off), search (0 keeps
en low, so the code stays at zero trim) and start_ns (the first falling edge recorded). The input is only
evaluated on a 1 ps grid from 0.5 ns before to 2 ns after each falling edge, because a continuous update would
cost millions of events a sample, so sample_delay_ns must lie in that window. The instant can lie before the
falling edge (the quieter channel samples about 0.1 ns early), and the model then reads the input's value at that
instant from the values it has kept, because a negative delay cannot be waited for.
