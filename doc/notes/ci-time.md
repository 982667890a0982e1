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

## Step control

The landing CI run of 7a1949b passed in 4,066 s (68 minutes), over the tenth that the quieter OTA was allowed
against the 47.6 minutes of 292f019. Four benches ran with finer time steps than their figures need. Each change
below was checked with `signoff sim` on the extracted core, one bench at one corner, the old and the new deck side
by side with up to eight runs sharing the machine; the times are of one run, and they move with the load.

| Bench and corner | Change | Figures, old and new | Seconds a run, old and new |
|---|---|---|---|
| loop, tt_27C_1v80 | step ceiling 0.1 ns (tran's default) to 0.5 ns | pm_deg 85.743 and 85.743, fc_mhz 88.767 and 88.767, boost_window 2.3713 and 2.371 | 445, 119 |
| cm_loop, ss_m20C_1v62 at 85 C and 1.62 V | step ceiling 0.1 ns to 0.5 ns | ocm_error_mv 6.268 and 6.279, pm_deg 86.561 and 86.562, headroom_mv 87.955 and 87.955 | 429, 108 |
| cm_loop, ff_85C_1v98 at 85 C and 1.62 V, nominal and 4 samples | step ceiling 0.5 ns | headroom_mv 92.65 nominal and 59.97 least, against 92.7 and 60.0 at 0.1 ns in an earlier run | 100 to 135 |
| cal, tt_27C_1v80 | step ceiling 1 ns to 2 ns | code 31 and 31, done_us 5.2903 and 5.2903, ota_offset_after_mv 0.00010 and 0.00005 | 488, 361 |
| cal, ss_m20C_1v62, nominal and 2 samples | step ceiling 1 ns to 2 ns | codes 31, 33 and 45 in both, ota_offset_after_mv 0.18133 to 0.20468 and 0.18116 to 0.20470 | 414 to 470, 409 to 435 |
| cal, tt_27C_1v80 | trtol 1 to 7 (xtrtol), at 2 ns | code 31 and 31, ota_offset_after_mv 0.00005 and 0.00006, channel_offset_after_mv 0.0062 and 0.0053 | 361, 222 |
| cal, ss_m20C_1v62, nominal and 2 samples | trtol 1 to 7 | codes 31, 33 and 45 in both; ota_offset_after_mv 0.0001, 0.2047, 0.1812 and 0.0001, 0.2051, 0.1833; channel_offset_after_mv 0.0044, 0.2352, 0.2152 and 0.0109, 0.2398, 0.2182 | 409 to 435, 250 to 290 |
| cal, ff_85C_1v98, nominal and 2 samples | trtol 1 to 7 | codes 31, 33 and 41 in both; ota_offset_after_mv 0.0001, 0.0484, 0.0610 and 0.0000, 0.0482, 0.0599; channel_offset_after_mv 0.0092, 0.0671, 0.0916 and 0.0106, 0.0680, 0.0892 | 220 to 250 new |
| startup, ss_m20C_1v62 | step ceiling 0.2 ns to 1 ns | settle_us 1.3991 and 1.3991 | 640, 406 |
| startup, ff_85C_1v98 | step ceiling 0.2 ns to 1 ns | settle_us 1.2991 and 1.2991 | 572, 279 |
| startup, tt_27C_1v80 | step ceiling 1 ns | settle_us 1.2991, as in the CI run of b6d18c6 | 336 |

The old cal figures at trtol 1 of ss and ff are those of the CI run of f10773c, which ran the bench at 2 ns.

The loop and cm_loop transients only settle the clocked CMFB before the .ac and .op analyses, and their tran
line had no ceiling of its own, so ngspice stepped at most 0.1 ns (its tran step) through 3.08 us. cm_loop no
longer prints the CMFB switch's residual in one nanosecond of a refresh phase (ctrl_switch_residual_mv, no row
and used nowhere): at 0.5 ns it read 0.34 mV against 0.001 mV at 0.1 ns, because the coarser step does not
resolve that nanosecond, while the running common mode that the rows read moved by 0.01 mV. The start-up time
is read once a cycle, 1 ns before each rising clock edge, so a 1 ns ceiling resolves what it reads; the deck
keeps its reltol of 1e-4 (`doc/notes/startup-vocm.md`).

ngspice lowers trtol, the factor on its truncation-error bound, from 7 to 1 for the whole circuit as soon as it
holds an XSPICE A device ("Reducing trtol to 1 for xspice 'A' devices" in the log). The cal bench holds the
logic's bridges and d_cosim, so its transistors were stepped under a bound seven times tighter than those of the
record, settle and start-up benches, which hold none. `set xtrtol=7` keeps ngspice's default there as well. The
codes are the same at every corner and sample tried; the OTA offsets after calibration moved by at most 2.2 uV
and the channel's by at most 6.6 uV, against a row of 0.6 mV. A cal run of the CI run of f10773c holds 19,328
time points over 7.3 us, about 265 a clock cycle, of which about 180 fall in the 2 ns after the two clock edges
of each cycle, so the step ceiling decides little and the truncation bound at the edges decides most.

The typ bench, which holds the same logic, keeps trtol 1: at trtol 7 one run took 1,154 s alone, no clear gain,
and its held error read 0.079 against 0.123 mV (its row is 1 mV), which would need its own study before a
change. At the step ceiling, typ gave 0.064 mV at 1 ns and 0.067 mV at 0.5 ns, and the record bench gave 0.080,
0.081, 0.091 and 0.075 mV of held error and 90.2, 88.4, 85.8 and 91.1 dB of SFDR at 0.1, 0.2, 0.3 and 0.5 ns
(tt_27C_1v80), in 1,326, 649, 624 and 551 s: the record's time hardly falls with a coarser ceiling, and its SFDR
moves by a few dB either way, so the record, typ and settle benches keep 0.2 ns.

Tried and not taken: KLU in cm_loop (a run at 0.5 or 1 ns did not finish in 12 minutes, against 2 minutes
without it), KLU in loop (90 s at 1 ns but 149 s at 0.5 ns, against 119 s without it), the default solver in cal
(646 s at tt against 361 s with KLU) and in record (stopped unfinished after 10 minutes, against 649 s with KLU), Gear integration
in cal (510 s at tt and 549 s at ss against 361 and about 435 s with the trapezoidal rule) and in record
(stopped unfinished after 11 minutes, against 649 s), device bypass in cal (262 s, but the channel's offset after
calibration moved from 6 to 31 uV), a 2 ns ceiling in startup (the same 1.3991 us in 360 s at ss, left at 1 ns
so that the step stays within the read's nanosecond), and enable 0.5 us earlier in cal with the offsets read two
cycles after done (the same codes and OTA offsets within 0.4 uV, but the channel's offset before trim, read
0.5 us earlier, moved by up to 80 uV, and its run times, taken under a heavier load, showed no saving).

signoff starts the runs in the order of the rows, the locked rows first and then the project's, not in the
order of the benches in the configuration (which lists the channel benches longest first all the same). In the
CI run of f10773c the typ run started 28.6 minutes into `signoff run` and took 26 minutes, and the four record
runs of the SFDR row over mismatch, a project row late in the list, started at 44.8 minutes. The project's rows
are now ordered with the longest runs first. That CI run passed (SIGNOFF PASS for both configurations) in 3,643 s
(60.7 minutes) with 25,404 s of user CPU (423 CPU minutes), its last minutes shared with the runs above.

## The CI run of aba8361

The whole CI run on a clean clone of aba8361 (the step control above and the project's rows reordered) passed,
SIGNOFF PASS for both configurations, in 3,423 s (57.0 minutes) on 8 cores with an empty HOME, and `time -v`
around `.ci/run` counted 25,134 s of user CPU (419 CPU minutes). The table sets it beside the CI run of f10773c
(60.7 minutes, 423 CPU minutes), which had the new ceilings of loop, cm_loop, cal and startup but not yet trtol 7
in cal or the reordered rows. Both are read from the run folders of `signoff run signoff/kethold.toml`, from
each run's deck to its last file, with up to eight runs sharing the eight cores.

| Bench | Runs | f10773c, minutes a run | aba8361, minutes a run | f10773c, minutes | aba8361, minutes |
|---|---|---|---|---|---|
| record | 7 | 11.9 | 15.0 | 83 | 105 |
| cal | 27 | 6.4 | 3.8 | 174 | 102 |
| model | 3 | 18.4 | 23.0 | 55 | 69 |
| cm_loop | 13 | 2.3 | 3.3 | 30 | 43 |
| typ | 1 | 26.0 | 34.9 | 26 | 35 |
| startup | 3 | 7.1 | 8.9 | 21 | 27 |
| settle | 3 | 3.2 | 3.5 | 9 | 10 |
| loop | 3 | 2.1 | 2.7 | 6 | 8 |
| ota_gain | 13 | 0.4 | 0.4 | 5 | 6 |
| noise | 3 | 1.1 | 1.3 | 3 | 4 |
| the rest (sampler, boost_loop, trim_dac, flow, trim_step, comparator, vocm_loop, logic, cosim_smoke) | 34 | | | 10 | 10 |
| total | | | | 423 | 419 |

The calibration bench fell from 174 to 102 CPU minutes, but every bench whose deck did not change ran 20 to 45 %
longer a run in the second CI run than in the first, made the same day: cm_loop 3.3 against 2.3 minutes, record
15.0 against 11.9, typ 34.9 against 26.0. So the machine gave less work a minute in the second run, and the
cause is not known; nothing else of ours ran beside it. The typ run started 20.1 minutes into `signoff run`
(28.6 before) and ended last, at 55.0 minutes. Listing the runs of the CI run of f10773c on eight slots in the
new order, with each cal run at 0.6 times its length, gives 45.7 minutes of `signoff run`, against 58.4 as run.

A second whole CI run of the same commit, on a clean clone with an empty HOME, started as soon as the first had
ended, passed in 2,864 s (47.7 minutes) with 21,551 s of user CPU (359 CPU minutes). Its values.csv is the same
as the first run's in every row, corner and sample. Its runs, read from the run folders as above:

| Bench | Runs | Minutes a run | Longest | Minutes |
|---|---|---|---|---|
| cal | 27 | 3.7 | 5.6 | 99 |
| record | 7 | 12.4 | 13.3 | 87 |
| model | 3 | 17.7 | 18.9 | 53 |
| cm_loop | 13 | 2.6 | 4.0 | 33 |
| typ | 1 | 25.3 | 25.3 | 25 |
| startup | 3 | 6.8 | 7.5 | 20 |
| settle | 3 | 4.7 | 5.1 | 14 |
| loop | 3 | 2.9 | 3.0 | 9 |
| ota_gain | 13 | 0.4 | 1.3 | 6 |
| the rest (noise, boost_loop, sampler, trim_dac, flow, trim_step, comparator, vocm_loop, logic, cosim_smoke) | 34 | | 2.1 | 13 |
| total | | | | 359 |

The typ run started 20.6 minutes into `signoff run` and ended last, at 45.9 minutes.

The quieter OTA was allowed a tenth over the 47.6 minutes of 292f019, 52.4 minutes. The second run, 47.7 minutes,
is within it; the first, 57.0 minutes, is over it by 4.6 minutes on a machine that ran the unchanged benches a
third slower than in the run an hour before it. On eight cores the whole run is now bound by the typ run, which
starts after the 27 calibration runs and runs alone at the end. On a 2-core machine 359 to 419 CPU minutes would
take 3 to 3.5 hours, still over the 120-minute limit there; the 200 CPU minutes that the plan aims at are still
far, and the record, model and typ benches (165 CPU minutes in the second run) are now the largest part.
