# CI run time

One whole CI run on a clean clone of the first complete channel took 3,047 s (51 minutes) on this machine's 8
cores, almost all of it in `signoff run signoff/kethold.toml`. The 27 runs of the calibration bench (8 mismatch
samples and one nominal run at each corner, about 10 to 13 minutes of CPU each) take about 40 minutes of it, and
the typ bench, which starts late in the run and needs about 15 minutes alone, most of the rest. This is over the
30 minutes that CI aims at and well inside the 120-minute limit. On a 2-core machine the same run would take
about three hours, so the calibration bench must get shorter before the project moves to one.

The next whole run, after the start-up changes, took 2,721 s (45 minutes).
