# OTA gain and headroom at 85 C and 1.62 V under mismatch

The rows ota_gain_85C_1v62 and ota_headroom_85C_1v62 hold nominal devices. Their levels come from bias diodes
and replicas whose shift is common to both sides, and from the aux amplifiers' own offsets, none of which
calibration removes, so the rows ota_gain_85C_1v62_mismatch and ota_headroom_85C_1v62_mismatch hold the same
figures over 4 fixed-seed mismatch samples. Both were missed through three attempts that changed the sinks and
the trim. The fourth, on the bias cell and aux_p, meets both.

## Attempts

Every gain figure is from `signoff sim signoff/kethold.toml ota_gain --corner C --at temp=85 --at vdd=1.62`
with the extracted core, least of 4 samples.

| Attempt | Design | ss_m20C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| 1 | 53 sinks, offset-binary trim, gain at vocm only (5961de5) | 76.3 dB | 81.0 dB |
| 2 | 53 sinks, sign-magnitude trim, gain over vocm to vocm + 20 mV (3ba2e8a) | 79.1 dB | 80.7 dB |
| 3 | 52 sinks, as attempt 2 (cae2b29) | 77.8 dB | 80.5 dB |
| 4 | vfold from one wide diode, a larger ibias mirror, aux_p with L = 0.25 mirror cascodes and a wider pair | 84.1 dB | 82.7 dB |

The headroom row missed in attempt 3 at 45.6 mV (ff_85C_1v98, sample 1, CI run of 94b8b27). Attempt 4, from
`signoff sim signoff/kethold.toml ota_gain cm_loop --corner C --at temp=85 --at vdd=1.62` with the extracted
core on the tree committed with this note:

| Row | ss_m20C_1v62 | ff_85C_1v98 |
|---|---|---|
| ota_gain_85C_1v62 (nominal) | 86.0 dB | 83.3 dB |
| ota_gain_85C_1v62_mismatch, least of 4 | 84.1 dB | 82.7 dB |
| ota_headroom_85C_1v62 (nominal) | 86.4 mV | 92.6 mV |
| ota_headroom_85C_1v62_mismatch, least of 4 | 67.7 mV | 60.7 mV |

The CI run of b6d18c6 gave the same figures. With the ibias mirror at 3/1.5 after it, the same runs at
ff_85C_1v98 gave 82.8 dB and 60.0 mV least over the 4 samples (83.4 dB and 92.7 mV nominal), and at
ss_m20C_1v62 84.5 dB and 66.8 mV (86.1 dB and 88.0 mV nominal).

## What was wrong

Reading the operating point at +-0.6 V differential in each ota_gain run (Vds - Vdsat of one device of each
kind, the aux amplifiers' gains and the nodes) showed three things.

1. **vfold moved with process.** At 85 C and 1.62 V the bottom of the swing (0.505 V) leaves the sink and the
   NMOS cascode about 130 mV over their two Vdsat (218 and 154 mV on slow devices, 208 and 144 mV on fast).
   vfold was 350 mV on slow devices and 299 mV on fast, so the slow side kept 132 mV in the sinks and 3 mV in
   the cascodes. The vbnc diode was four 0.42 um wide units, two in series twice in parallel: the narrow
   width's threshold moves more between the process corners than the 1.15 um replica units', and the upper
   units' body effect added about 30 mV. A single diode 1.15 um wide (W/L 1.15/3.6) keeps vfold at 322 and
   302 mV on slow and fast devices there (the bias cell alone, `signoff` corner models, no mismatch).
2. **vfold moved with mismatch, through the currents.** vfold is the difference of two strongly inverted
   Vgs, the diode's and the replica's, so it follows the ratio of their feed currents. Over 8 fixed-seed
   samples of the bias cell alone vfold spread over 64 mV, and with ideal feed currents over 10 mV. The
   feeds come from vbp, whose reference was a pair of 1/0.5 NMOS units (the ibias mirror) and one 3/0.5
   tail replica unit; in one sample the PMOS units carried 22 % less than nominal. The ibias mirror was made
   4/2 (16 times the area at the same W/L), which took the spread to 42 mV, and is 3/1.5 since, because at 4/2
   the noise bench's operating point did not converge at ss_m20C_1v62 (`doc/notes/ci-b6d18c6-failures.md`). The tail replica unit, the rest
   of it, is still one unit (see below).
3. **The aux_p gain ran short on fast devices.** At ff_85C_1v98 with 85 C and 1.62 V the margins were
   reasonable but the gain was 81.4 dB: the aux_p gain was 120, set by its L = 0.18 mirror cascodes. At
   L = 0.25 (14.4 um) it is 180 and the OTA gain there is 83.2 dB. The longer cascodes need about 65 mV more
   Vsg, which left the mirror 17 to 29 mV at ss_m20C_1v62, so the cascode-gate diode went from W = 4 to 2.2.

The sinks' Vds also sets how much of the aux noise on the folding nodes becomes output current: with vfold
17 mV lower at tt the aux part of the noise estimate rose from 86 to 95 uV (noise at tt, 162 to 166 uV total).
vfold was then raised by 8 mV (diode L 3.5 to 3.6), which left the ss crossing's NMOS cascode 8 mV on its worst
sample at the bottom of the swing and the gain there at 84.1 dB. The aux_p pair went from 12 to 24 um, for
less offset and flicker noise from the same gm.

## Power

The larger ibias mirror copies ibias more exactly than the 1/0.5 pair did, and every current of the OTA rose
about 1.6 % (31 uA from the supply at tt). Two feeds that carried more than their comments said paid for it:
the vbpc feed gave 90 uA instead of 66 uA, because its units sit at a Vds near 1 V against vfold in the
replica, and is now 4.95 units into three and three diode units at the same density; the vocm buffer's output
sinks gave 112 uA instead of 100 uA and are now nine units. Power at tt_27C_1v80 from the record bench was
2.98 mW (`signoff sim signoff/kethold.toml record --corner tt_27C_1v80 --samples 0` on b6d07f6, before the aux_p
changes; the CI run's figure is in the datasheet).

## Not done

The tail replica (one 3/0.5 unit with an 8/0.18 cascode whose gate is on vss) still sets vbp alone. Four units
at 40 uA would halve its sigma but would take the power at tt over 3 mW, and units of four times the area at the
same W/L would mean redrawing the tail. It also still runs the tail at 430 uA instead of 440 uA at tt, because
the cascode's 0.18 um length no longer matches the 0.25 um pair.
