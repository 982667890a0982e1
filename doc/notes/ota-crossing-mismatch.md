# OTA gain at 85 C and 1.62 V under mismatch

The rows ota_gain_85C_1v62 and ota_headroom_85C_1v62 hold nominal devices. Their levels come from bias diodes
and replicas whose shift is common to both sides, and from the aux amplifiers' own offsets, none of which
calibration removes, so the rows ota_gain_85C_1v62_mismatch and ota_headroom_85C_1v62_mismatch hold the same
figures over 4 fixed-seed mismatch samples. Both are missed. The gain row misses at ss_m20C_1v62 on sample 4.
The headroom row misses at ff_85C_1v98 on samples 1 and 2 (45.6 and 47.5 mV in a core sink, CI run of 94b8b27),
where a run with 53 sinks on 3ba2e8a gave 55.7 mV least, and it holds at ss_m20C_1v62 (57.0 mV least).

## Attempts

Every figure is from `signoff sim signoff/kethold.toml ota_gain --corner C` with the extracted core.

| Attempt | Design | ss_m20C_1v62, least of 4 | ff_85C_1v98, least of 4 |
|---|---|---|---|
| 1 | 53 sinks, offset-binary trim, gain at vocm only (5961de5) | 76.3 dB | 81.0 dB |
| 2 | 53 sinks, sign-magnitude trim, gain over vocm to vocm + 20 mV (3ba2e8a) | 79.1 dB | 80.7 dB |
| 3 | 52 sinks, as attempt 2 (cae2b29) | 77.8 dB | 80.5 dB |

Sample 4 at ss_m20C_1v62 is the worst in each. In attempt 1 its DC solution (before the common-mode band) put
foldp at 0.292 V and foldn at 0.327 V around a vfold of 0.308 V, and srcp 25 mV above vsrc. Each boost loop
holds its node at its reference plus its own input offset, and an aux_p offset of about 17 mV is about two
sigma for its 12/0.18 pair with 3/0.5 sinks and an 18.4/0.25 mirror. A folding node 17 mV low takes that much
from the sinks at the bottom of the swing, and the margin there is about 70 mV at 85 C and 1.62 V on slow
devices.

A reading of the changed OTA found a second cause. The vbnc diode is four 0.42/1 units, two in series twice in
parallel, and the upper units sit above vss, so their body effect raised vbnc by 31 mV and vfold by 26 mV against
a single 0.42/1 diode at ss_m20C_1v62 with 85 C and 1.62 V. That leaves the core NMOS cascode about 6 mV at an
output of 0.51 V on nominal devices, and over 8 mismatch samples vfold spread from 0.297 to 0.375 V (schematic).

## What is left

The next levers are the vbnc diode as parallel units of L = 1 um at a larger feed current, with vfold re-centred
between the sinks and the NMOS cascode, and a smaller aux_p offset: a larger input pair and larger sinks and
mirror at the same densities, for about half the sigma at twice the area, with the compensation kept for the
same crossover. Neither was tried, and the feed current needs room in the 3 mW that the power at tt may take.
