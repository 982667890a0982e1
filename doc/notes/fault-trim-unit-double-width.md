# Planted fault: trim DAC units at twice the width

`tests/faults/trim_unit_double_width.patch` is a deliberate test bug. It changes `scripts/gen_trim_dac.py` so
that every steered half-unit device of the trim DAC is drawn at 2 um instead of the 1 um of the reference
devices, and carries the regenerated `cells/trim_dac.sp`. Each unit then mirrors about twice the reference
current, and the trim step about doubles. It is the kind of slip that an edit of the unit width in one place of
the generator would make.

The [[fault]] entry holds it to the trim_step row. With the patch applied to a copy of commit ee7b9b9, `signoff
sim signoff/kethold.toml trim_step --corner tt_27C_1v80` (extracted OTA core) gave 2.57 mV (3.54 uA a code)
against 1.32 mV (1.81 uA a code) unpatched, so the step grows by 1.95. The trim_dac bench on the patched copy gave
3.26 uA a code against 1.67 uA, with the half step still at 0.50 of a step, because the half unit is drawn wider
as well. On that commit the input pair has 1.38 mS and the row's 0.8 mV is missed even without the patch. With
the pair at the 2.8 mS that the step is sized for, the patched step would be about 1.27 mV (3.54 uA over 2.8 mS) against 0.65 mV, and
the row still catches it.

The model bench takes its trim_step_mv from the same trim_step deck, so the patch moves the model's trim step
from 1.32 to 2.57 mV at tt on this commit. The model bench itself was not run on the patched copy of this DAC.

## Earlier two-sided DAC

Before the sign-magnitude DAC the patch drew the units at 6 um instead of 3 um. With it, trim_step at
tt_27C_1v80 (extracted OTA core) gave 1.011 mV against the row's 0.8 mV. We ran the model bench on commit
71e9cfe, which came before the later change to the bias levels, once on a patched copy and once unpatched, both
with `signoff sim signoff/kethold.toml model --corner tt_27C_1v80`:

| Model figure | Unpatched | Patched |
|---|---|---|
| trim_step_mv | 0.645 | 1.011 |
| gain_db | 90.70 | 91.29 |
| a3 (V/V^3) | -2.5e-4 | 4.4e-4 |
| record held error against an ideal sample-and-hold (mV rms) | 0.066 | 0.092 |
| agree_rms_mv | 0.156 | 0.197 |
| sndr_db | 63.25 | 63.21 |

There the step grew by a factor of 1.57 rather than 2, because the output current of the doubled units was read
through the same switches and folding nodes (1.39 uA of step current against 0.89 uA). The extra current in the
folding nodes also moved the OTA's gain and the record's third-order term a little. The model still agreed with
the transistors, since the record runs at zero trim, where the step does not enter.
