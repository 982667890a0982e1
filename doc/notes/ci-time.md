# CI run time

One whole CI run on a clean clone of the first complete channel took 3,047 s (51 minutes) on this machine's 8
cores, almost all of it in `signoff run signoff/kethold.toml`. The 27 runs of the calibration bench (8 mismatch
samples and one nominal run at each corner, about 10 to 13 minutes of CPU each) take about 40 minutes of it, and
the typ bench, which starts late in the run and needs about 15 minutes alone, most of the rest. This is over the
30 minutes that CI aims at and well inside the 120-minute limit. On a 2-core machine the same run would take
about three hours, so the calibration bench must get shorter before the project moves to one.

The next whole run, after the start-up changes, took 2,721 s (45 minutes).

With the drawn OTA core extracted into every bench that holds it, the faults of both configurations, the
shorter calibration bench, the SFDR row over 4 mismatch samples, the boost window and the vocm buffer's loop,
a whole CI run on a clean clone took 3,242 s (54 minutes) on 8 cores, of which `signoff run
signoff/kethold.toml` was 3,200 s and `signoff/ota_core.toml` under a minute. Read from the run folders (each
run's deck against its log, with eight runs sharing the cores), the 27 calibration runs took 7 to 11 minutes
each, 248 minutes in all, the 7 record runs 56 minutes, the start-up runs (now at reltol 1e-4) 7 to 8 minutes
each, and the typ run 14 minutes. The calibration bench runs 7.1 us instead of 9.1 us, but it is still most of
the run, and the whole is still over the 30 minutes that CI aims at. We have not yet measured how much of each
run's time the extracted core's wiring capacitors add.

The run after the calibration bench's step ceiling went to 1 ns, with the en synchronizer and before the model
bench, took 2,854 s. The next, with the model bench at the three corners and the new bias levels (commit
292f019), took 2,858 s (47.6 minutes), of which `signoff run signoff/kethold.toml` was 2,802 s. The three model
runs took 11.6 to 12.5 minutes of CPU each, and ran beside the calibration runs without lengthening the whole.
CI is still over the 30 minutes that it aims at. Most of what is left is the 27 calibration runs and the 7
record runs, whose length is set by the search (53 cycles from en) and the 64-sample record.

## Step ceiling of the calibration bench

The calibration bench ran with a 0.2 ns ceiling on the time step, which the record bench needs for its spectrum
but the calibration does not: the search only needs the comparator's sign at each strobe and the settled offsets
at the end. With a 1 ns ceiling, `signoff sim` of the cal bench (extracted OTA core) gave the same codes, done
times and offsets:

| run | ceiling | code | OTA offset after | CPU |
|---|---|---|---|---|
| tt_27C_1v80, nominal | 0.2 ns | 31 | 1.6 uV | 11.1 min |
| tt_27C_1v80, nominal | 1 ns | 31 | 0.3 uV | 5.5 min |
| ss_m20C_1v62, sample 1 | 0.2 ns | 32 | 1.2 uV | |
| ss_m20C_1v62, sample 1 | 1 ns | 32 | 0.7 uV | |
| ss_m20C_1v62, sample 2 | 0.2 ns | 40 | 164.7 uV | |
| ss_m20C_1v62, sample 2 | 1 ns | 40 | 163.7 uV | |

The differences are under 1 uV against the 0.6 mV row, so the bench now runs at 1 ns. The record bench keeps its
0.2 ns ceiling. At 1 ns it gave the same held error (0.080 against 0.078 mV at tt_27C_1v80) but an SFDR of 93.9 dB
against 87.4 dB, and a coarser step must not be the reason that a spur disappears.

## The model bench

The model bench adds one run a corner. Each simulates the sampler, ota_gain, settle, trim_step and noise decks,
the transistor record and the model. It took 11 to 16 minutes of CPU over the three corners and one rerun at tt,
with four developers sharing the machine, most of it in the record (7.5 to 9 minutes) and the settle deck (2.5 to
3.5 minutes).
