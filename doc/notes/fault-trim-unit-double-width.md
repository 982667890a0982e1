# Planted fault: trim DAC units at twice the width

`tests/faults/trim_unit_double_width.patch` is a deliberate test bug. It changes `scripts/gen_trim_dac.py` so
that every steered unit of the trim DAC is drawn at 6 um instead of the 3 um of the reference units, and carries
the regenerated `cells/trim_dac.sp`. Each unit then mirrors more than the reference current, and the trim step
grows. It is the kind of slip that an edit of the unit width in one place of the generator would make.

The [[fault]] entry holds it to the trim_step row. With the patch applied to a copy, `signoff sim
signoff/kethold.toml trim_step --corner tt_27C_1v80` (extracted OTA core) gave 1.011 mV against the row's
0.8 mV, so the row is missed and the fault is caught.

The model takes its trim step from the same trim_step deck. We ran the model bench on commit 71e9cfe, which came
before the later change to the bias levels, once on a patched copy and once unpatched, both with `signoff sim signoff/kethold.toml model --corner
tt_27C_1v80`:

| Model figure | Unpatched | Patched |
|---|---|---|
| trim_step_mv | 0.645 | 1.011 |
| gain_db | 90.70 | 91.29 |
| a3 (V/V^3) | -2.5e-4 | 4.4e-4 |
| record held error against an ideal sample-and-hold (mV rms) | 0.066 | 0.092 |
| agree_rms_mv | 0.156 | 0.197 |
| sndr_db | 63.25 | 63.21 |

The step grows by a factor of 1.57 rather than 2, because the output current of the doubled units is read
through the same switches and folding nodes (1.39 uA of step current against 0.89 uA). The extra current in the
folding nodes also moves the OTA's gain and the record's third-order term a little. The model still agrees with
the transistors, since the record runs at zero trim, where the step does not enter. What the doubled step does
to the channel shows in the search: the residual offset after calibration can reach half of 1.01 mV at the OTA
input, most of the 0.6 mV that the offset row allows. No mismatch run of the cal bench was made on the patched
copy.
