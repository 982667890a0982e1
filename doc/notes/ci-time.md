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

## The quieter OTA

The whole CI run on a clean clone of 94b8b27, with the quieter OTA, the sign-magnitude trim DAC, the crossing
rows over mismatch and the 20 ns settling row, took 3,587 s (59.8 minutes) on 8 cores with an empty HOME, against
47.6 minutes for 292f019. That is a quarter longer, over the tenth that this change was allowed. `time -v` around
`.ci/run` counted 25,958 s of CPU (433 CPU minutes) for the whole run. The table is read from the run folders of
`signoff run signoff/kethold.toml` (from each run's deck to its last file, with up to eight runs sharing the
eight cores, so a run's wall time is close to its CPU time).

| Bench | Runs | Minutes a run | Longest | Minutes |
|---|---|---|---|---|
| cal | 27 | 6.1 | 7.5 | 165 |
| cm_loop | 13 | 5.8 | 6.4 | 75 |
| record | 7 | 9.5 | 11.9 | 67 |
| model | 3 | 12.9 | 13.6 | 39 |
| loop | 3 | 8.1 | 8.7 | 24 |
| startup | 3 | 7.7 | 7.8 | 23 |
| typ | 1 | 15.6 | 15.6 | 16 |
| settle | 3 | 3.2 | 3.6 | 10 |
| ota_gain | 13 | 0.3 | 0.8 | 4 |
| sampler | 3 | 0.8 | 0.8 | 2 |
| the rest (trim_dac, flow, noise, boost_loop, trim_step, comparator, vocm_loop, logic, cosim_smoke) | 33 | | 1.4 | 5 |
| total | | | | 430 |

The planted faults of the channel took under a minute, and `signoff run signoff/ota_core.toml` about a minute.
Most of the growth is the eight new cm_loop runs of the headroom row over mismatch at 85 C and 1.62 V (about 46
CPU minutes), and the larger core in every transient: a record run takes 9.5 minutes against about 8, and a loop
run 8.1 against about 4. The calibration bench is cheaper than the 248 minutes of the earlier note, because it
runs at the 1 ns step ceiling. On a 2-core machine this run would take about 3.6 hours, over its 120-minute
limit, so the benches must get cheaper before the project moves to one.

## The crossing rows met

The whole CI run on a clean clone of b6d18c6 (the wide vbnc diode, the larger ibias mirror and the aux_p with
L = 0.25 mirror cascodes) took 5,738 s (96 minutes) on 8 cores with an empty HOME, and `time -v` around `.ci/run`
counted 41,741 s of user CPU (696 CPU minutes). It did not pass (README, Results). The table is read from the run
folders as before; the model bench (3 runs) writes no deck of its own and is not in it, and the typ run, which
ran into its 30-minute time-out, reads as 0.1 minutes because its folder holds only its deck and log.

| Bench | Runs | Minutes a run | Longest | Minutes |
|---|---|---|---|---|
| cal | 27 | 8.9 | 10.4 | 241 |
| cm_loop | 13 | 10.7 | 11.4 | 139 |
| record | 7 | 13.4 | 14.8 | 94 |
| startup | 3 | 14.8 | 15.1 | 45 |
| loop | 3 | 9.4 | 9.5 | 28 |
| noise | 3 | 7.0 | 18.0 | 21 |
| settle | 3 | 4.2 | 4.4 | 13 |
| ota_gain | 13 | 0.5 | 0.8 | 6 |
| the rest (boost_loop, sampler, trim_dac, trim_step, comparator, vocm_loop, cosim_smoke) | 29 | | 1.1 | 8 |
| typ | 1 | | at least 30 | at least 30 |
| total of the table | | | | 625 |

Every long bench ran 1.2 to 1.9 times longer a run than in the CI run of 94b8b27 (cm_loop 10.7 against 5.8
minutes, record 13.4 against 9.5, startup 14.8 against 7.7), while the number of runs is the same. Two checks
point away from the design: a start-up run at tt_27C_1v80 took 13.1 minutes with the bias and aux_p of cb83dbb
and 13.5 minutes with those of b6d18c6, and a calibration run 7.2 and 7.0 minutes, each pair run side by side
with `signoff sim` after the CI run; and cm_loop runs of the bias change alone took 7.9 minutes each, six at a
time, against 8.7 for the final cells. The machine's own speed on the day was not measured, so the cause of the
longer run is not known. The run is over the tenth that this change was allowed and over the 30-minute aim.

A typ run of the tree after that CI run (ibias mirror 3/1.5), started alone with `signoff sim
signoff/kethold.toml typ --corner tt_27C_1v80 --samples 0` while up to six other runs shared the machine, took
22.3 minutes and met its row (0.123 mV against 1 mV, code 31, SFDR 86.5 dB). A run of the whole channel is
therefore close to the default 30-minute limit of a run whenever the cores are full, and the typ bench now
allows 45 minutes. That is a longer time-out and not a weaker bench; making the run itself shorter is part of
fitting CI on two cores, and no whole CI run was made with it.
