# Trim DAC in sign-magnitude

The trim DAC carries only the magnitude of the correction. Every unit is two half-unit PMOS devices (pfet_01v8,
W 4 um, L 4 um) with three switches, to foldp, to foldn and to vss. A unit that the code does not use is dumped to
vss, so it keeps its current and nearly its drain voltage at every code, and at zero trim no trim current sits on
either folding node. The search keeps its offset-binary code and the cell decodes it. From code 32 up a sign unit
and c[4:0] more units go to foldp, and up to code 31 the complement of c[4:0], that is 31 - c units, goes to foldn.
The magnitude bits b4..b1 drive 15 thermometer segments of 2 units and b0 drives one unit, so the worst transition
still compares 2 units with 1 (Trim DAC: unit size and segmentation for the MSB transition, Fix).

The half-step element is one half-unit device. It sits on foldn while half is low, which is during the search, and
is dumped while half is high, in reset and after done. A code c therefore trims by c - 31.5 steps during the search
and by c - 31 steps once half is high, the same function as the earlier DAC, and the model's trim_steps keeps its
formula.

| Code | half | On foldp (units) | On foldn (units) | Trim (steps) |
|---|---|---|---|---|
| 0 | 0 | 0 | 31.5 | -31.5 |
| 30 | 1 | 0 | 1 | -1 |
| 31 | 1 | 0 | 0 | 0 (reset) |
| 32 | 0 | 1 | 0.5 | +0.5 |
| 32 | 1 | 1 | 0 | +1 |
| 63 | 1 | 32 | 0 | +32 |

## Step size

The step is one unit of differential current, 20 uA / REFERENCE_HALF_UNITS in `scripts/gen_trim_dac.py`, so the
step moves in one line of the generator. With 12 half units the trim_dac bench, which sinks an ideal 10 uA, reads
1.66 uA a code. In the channel the bias block's sink gives the reference a little more than 10 uA, because its
drain sits at the iref level while its own reference sits at vfold. With the quieter OTA (pair gm 2.94 mS at tt
and 2.71 mS at ff) trim_step reads 0.596 mV at tt_27C_1v80 and 0.695 mV at ff_85C_1v98 (`signoff sim
signoff/kethold.toml trim_step` on 52b8e75, extracted core), against the 0.8 mV row.

## Headroom

The first cut used low-Vt devices at a high Vdsat (W 1 um, L 8 um, Vdsat 0.38 to 0.51 V). The specification builds
the circuits on nfet_01v8, pfet_01v8 and cap_mim_m3_1 alone, so the units and switches are now the standard PMOS.
A standard PMOS at that Vdsat needs 1.40 V of Vsg at ss_m20C_1v62 and leaves iref at 0.22 V, below the 0.35 V that
the bias sink needs, so the units are 4/4 at a lower Vdsat, and the switches are 1/0.15 per half unit for a low
Vsg. At ss_m20C_1v62 iref sits at 0.379 V (trim_dac on 52b8e75). The units' noise matters little, because at zero
trim no unit sits on a folding node.

## Figures

These are schematic figures of the low-Vt first cut from `signoff sim signoff/kethold.toml trim_dac --corner C` on
commit ee7b9b9, each with its 8 fixed-seed mismatch samples (the row trim_step_error holds those at tt). The folding nodes
are held at 0.25 V and the reference is an ideal 10 uA.

| Figure | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Unit |
|---|---|---|---|---|
| step_ua, nominal | 1.669 | 1.664 | 1.673 | uA |
| step_error_max, worst sample (row at most 0.15 at tt) | 0.038 | 0.045 | 0.031 | step |
| sign_step_error, codes 30 to 34, worst sample | 0.018 | 0.021 | 0.015 | step |
| half_step, nominal | 0.500 | 0.500 | 0.500 | step |
| half_step, samples | 0.493 to 0.505 | 0.491 to 0.506 | 0.494 to 0.504 | step |
| zero_trim_ua, both folding nodes at code 31 | 5e-5 | 5e-5 | 6e-5 | uA |
| full_scale_ua, most on one node | 53.4 | 53.3 | 53.5 | uA |
| iref_v | 0.82 | 0.52 | 1.13 | V |

The standard-PMOS cell of 52b8e75 gave at ss_m20C_1v62 (nominal) a step of 1.659 uA, step_error_max 0.0002,
half_step 0.500, zero_trim_ua 5e-5 and full_scale_ua 53.1. The CI run holds its mismatch figures at tt.

The channel figures below come from `signoff sim` runs of the trim_step, noise and cal benches on ee7b9b9, with
the low-Vt cell and the first-cut OTA.
trim_step and cal hold the extracted OTA core, and the noise runs use `--schematic` for the split by device. The
one-sided trim current in the channel is 32 steps of trim_step's step_ua, and the OTA's sink on that side must
carry it.

| Figure | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Unit |
|---|---|---|---|---|
| gm of the input pair (present OTA) | 1.378 | 1.502 | 1.249 | mS |
| step_ua in the channel | 1.814 | 1.692 | 1.939 | uA |
| step_mv (row at most 0.8) | 1.316 | 1.127 | 1.553 | mV |
| polarity (row at least 1) | 1 | 1 | 1 | |
| One-sided full-scale trim current | 58.0 | 54.1 | 62.1 | uA |
| Noise of a held sample, estimate | 290.0 | 242.9 | 367.5 | uV rms |
| Trim DAC's part of it, estimate | 0.25 | 0.23 | 0.28 | uV rms |
| The same on commit c990b16, before the change | 27.8 of 293.0 | 23.8 of 244.9 | 32.8 of 372.1 | uV rms |

The noise bench holds the trim at zero. On a copy of the commit with the bench's trim at code 41 (10 units on
foldp) the DAC gave 13.8 uV rms at tt and 16.4 uV at ff, and at code 63 it gave 26.1 and 31.0 uV. Its noise power
grows with the number of units on the folding nodes, about (4.4 uV)^2 a unit at tt with the present OTA. With a
pair of twice the gm the same current noise is worth about half the voltage, so the DAC should stay under 10 uV for
trims up to about 20 steps.

The cal bench at tt_27C_1v80 without mismatch ended on code 31, exact zero trim, with 0.05 uV of OTA offset and 1.2
uV of channel offset after calibration, and done 5.29 us after en.

## Zero trim must be a final level

A decode of c - 32 steps with the half unit adding half a step looks like the natural sign-magnitude choice, but
every final level then lies half a step off zero. We tried it in the logic bench's model on a copy: a channel
without offset ended on code 32 with half a step of trim, the failure described in Trim that ended half a step off.
The decode therefore puts the zero at code 31 with half high, and the logic bench now checks that the trim after
done is the offset rounded to whole steps, for offsets of 0, 0.25, 0.49, 0.51, 0.75, 1, 1.49, 1.51 and 2 steps of
either sign at each of its five step sizes (failures = 0).

## Folding nodes without standing current

This section is about the first-cut OTA of c990b16. The quieter OTA sizes its sinks for no trim current at zero
trim (`doc/notes/noise-quieter-ota.md`).

At zero trim the earlier DAC put 13.3 uA on each folding node. Without it the folded branch carries the whole 250
uA of the sink less the pair's 100 uA, 150 uA instead of 137 uA, and the output sources must carry 13 uA more. With
the present OTA core (extracted) this costs OTA margin at every corner and misses ota_headroom at ss and
ota_gain_85C_1v62 on slow and fast devices. The figures come from `signoff sim` runs of cm_loop and ota_gain on
commit c990b16, before the change, and on commit ee7b9b9.

| Row | Corner | Before | Now | Limit |
|---|---|---|---|---|
| ota_headroom | ss / tt / ff | 50.6 / 64.2 / 78.4 | 45.0 / 53.4 / 66.5 | at least 50 mV |
| ota_headroom_85C_1v62 | ss / tt / ff | 65.7 / 65.2 / 66.5 | 54.6 / 54.1 / 60.4 | at least 50 mV |
| ota_gain | ss / tt / ff | 88.5 / 90.1 / 88.2 | 86.9 / 88.8 / 87.0 | at least 80 dB |
| ota_gain_85C_1v62 | ss / tt / ff | 80.2 / 81.3 / 80.2 | 78.2 / 79.4 / 78.4 | at least 80 dB |
| output_cm | ss / tt / ff | 3.8 / 3.1 / 8.8 | 15.7 / 10.3 / 6.3 | at most 25 mV |

The rows ota_headroom_85C_1v62 and ota_gain_85C_1v62 hold slow and fast devices only, so the tt figures at 85 C and
1.62 V are for comparison.

The fix belongs to the OTA, whose sinks must be sized for no trim current at zero trim. On a copy with one sink
unit less per side (240 uA) and the schematic core, cm_loop at ss_m20C_1v62 gave 50.6 mV of headroom and 7.5 mV of
output common-mode error, and ota_gain at 85 C and 1.62 V gave 80.9 dB on slow devices. On fast devices it gave
78.4 dB, where the schematic core of commit c990b16 already gives 78.9 dB. Note that in a full slew a sink must
carry the whole 200 uA tail plus the trim current on its side. With 250 uA sinks the folded branch on the trimmed
side would then cut off once the trim passes 50 uA, about 27 steps at tt, where the earlier DAC never put more than
26.6 uA on one node.
