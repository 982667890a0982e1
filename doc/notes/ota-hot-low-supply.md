# OTA gain and headroom at 85 C and 1.62 V

The sign-off corners pair 1.62 V with -20 C and 1.98 V with 85 C. The crossings run (`make crossings`, no
mismatch) also put 1.62 V with 85 C, on slow and on fast devices, and there the OTA missed both of its rows in
the ota_gain bench.

| Crossing | Gain at the nominal point | Least gain over +-0.3 V per side | Least Vds - Vdsat |
|---|---|---|---|
| ss_85C_1v62 | 86.0 dB | 74.5 dB | -20.7 mV (aux_p cascode XMpcasb) |
| ff_85C_1v62 | 83.8 dB | 75.5 dB | 31.8 mV (aux_p cascode XMpcasb) |

Both cases are rows of the channel's configuration (ota_gain_85C_1v62 and ota_headroom_85C_1v62) on the ss and
ff corners moved to 85 C and 1.62 V. They are run with `signoff sim signoff/kethold.toml ota_gain --corner
ss_m20C_1v62 --at temp=85 --at vdd=1.62`. Note that `--at` takes one name per flag, and `--at
temp=85,vdd=1.62` is refused ("at.temp takes numbers"). Every figure below comes from such runs of `signoff sim`
with the extracted OTA core and every other block as its schematic. The levels come from a `.op` of the
ota_gain deck of the same run at a differential output of 0 and +-0.6 V.

## Where the margin goes

On main the two rows gave 73.1 dB and -35.3 mV at ss, and 75.7 dB and 22.3 mV at ff. Three budgets run short,
and each has a different cause.

| Device | ss, nominal | ss, end of swing | ff, nominal | ff, end of swing |
|---|---|---|---|---|
| aux_p output cascode XMpcasb | -31.5 mV | -44.2 mV | 21.2 mV | 12.6 mV |
| aux_p mirror XMtopb | 96.1 mV | 92.5 mV | over 150 mV | over 150 mV |
| core PMOS cascode, high output | 313 mV | 3.3 mV | 261 mV | -55.1 mV |
| core output sources | 61.2 mV | 61.0 mV | 130.9 mV | 130.4 mV |
| core NMOS cascode, low output | 323 mV | 15.3 mV | 388 mV | 83.9 mV |
| core sinks | 112.8 mV | 112.6 mV | 68.1 mV | 68.1 mV |

The aux_p output drives the core's NMOS cascode gate, which sits at 1.19 V at ss. That leaves 0.43 V for the
aux_p mirror and cascode, whose Vdsat add up to 0.37 V, so only 68 mV of margin is left to share. With the
cascode gate on vbpc the mirror took 96 mV of it, which put the cascode in triode. A wider cascode alone does not
help, because its source follows vbpc.

At the ends of the swing the gain is set by the core cascodes. The output sources and PMOS cascodes share
1.62 - 1.11 V less their two Vdsat, which is 64 mV at ss and 79 mV at ff. vsrc puts 61 mV of it on the sources
at ss but 131 mV at ff, so the ff PMOS cascode ends in triode. At the low end the sinks keep 113 mV at ss, 35 mV
more than at any other corner, and the NMOS cascode keeps 15 mV.

## Attempt 1: a cascode gate of aux_p's own

aux_p got its own cascode gate, a PMOS diode (W = 5, L = 0.5) fed by a 10 uA unit from vbn, with 0.1 pF to vdd.
Its cascodes went from W = 1.73 to 5.2 and its mirror from W = 4.6 to 9.2, which cuts the two Vdsat at ss 85 C
from 0.37 V to 0.25 V and leaves about 180 mV to share. The diode puts zb 0.2 V (ss) to 0.3 V (ff) below vdd.

| Figure | ss, 85 C, 1.62 V | ff, 85 C, 1.62 V |
|---|---|---|
| ota_gain, least | 79.50 dB | 76.93 dB |
| ota_headroom | 59.71 mV | 61.05 mV |
| aux_p XMpcasb, nominal and end | 82.8 and 69.0 mV | over 100 mV |
| core PMOS cascode at the end | 3.2 mV | -55.1 mV |
| core NMOS cascode at the end | 14.2 mV | 83.0 mV |

The headroom row was met at both crossings and the gain row at neither, since the core cascodes at the ends of
the swing were left as they were. The cost is 10 uA and 0.1 pF in each aux_p.

## Attempt 2: bias levels that follow the cascodes

On top of attempt 1 the two cascode levels in the bias block were changed.

- vfold. The vbnc diode went from L = 1.4 to L = 1.0, with 15 uA instead of 10 uA. The sinks then keep 72 to
  103 mV over the corners and crossings instead of 68 to 113 mV, so at ss 85 C the difference goes to the NMOS
  cascode at the low end of the swing.
- vsrc. A single vbpc diode of L = 0.5 tracks the output sources badly over process (61 mV at ss, 131 mV at
  ff). A diode of L = 0.18 errs the other way. Two diodes in parallel (W = 0.42, L = 0.18 and W = 2, L = 0.5)
  at 22 uA keep the output sources 57 to 76 mV above Vdsat at every corner and crossing we ran.

| Figure | ss, 85 C, 1.62 V | ff, 85 C, 1.62 V |
|---|---|---|
| ota_gain, least | 80.23 dB | 80.22 dB |
| ota_headroom | 65.73 mV | 66.49 mV |
| core output sources | 65.5 mV | 69.6 mV |
| core PMOS cascode at the end | -1.4 mV | 14.4 mV |
| core NMOS cascode at the end | 25.4 mV | 77.0 mV |

Both rows were met at both crossings, the gain by 0.2 dB only. At ss the PMOS cascode still ends the swing
at its edge, and the gain holds because the NMOS cascode and aux_p now have margin. A larger margin would
need more room for the top of the swing, for example a wider core PMOS cascode, which means redrawing the core.

The bias block draws 27 uA more and each aux_p 10 uA more, 47 uA in all. The three sign-off corners were rerun
on this design (extracted OTA core), and every row of those benches still meets its limit.

| Row | Limit | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Main, same benches |
|---|---|---|---|---|---|
| ota_gain | at least 80 dB | 90.14 | 88.46 | 88.19 | 90.70, 87.92, 89.03 |
| ota_headroom | at least 50 mV | 64.15 | 50.63 | 78.41 | 69.15, 50.85, 74.08 |
| cm_pm | at least 60 deg | 88.31 | 88.53 | 88.28 | 88.52, 88.47, 88.56 |
| output_cm | at most 25 mV | 3.14 | 3.76 | 8.78 | 3.26, 4.31, 9.15 |
| vocm_level | at most 25 mV | 0.32 | 0.95 | 0.13 | 0.32, 0.95, 0.13 |
| boost_pm | at least 60 deg | 63.23 | 65.63 | 62.05 | 66.60, 68.57, 65.29 |
| hold_pm | at least 60 deg | 83.58 | 83.74 | 83.09 | not rerun |
| boost_window | at least 1 | 1.74 | 1.66 | 1.81 | not rerun |
| settle | at most 0.6 mV | | 0.002 | | not rerun |

The main column comes from the same `signoff sim` runs on a copy of main (`git archive`), in the order tt, ss,
ff. hold_pm, boost_window and settle were not rerun on main, and their earlier figures were 83.1 to 84.0 deg,
1.66 and 0.0018 mV. The power row was not rerun either. The added 47 uA come to about 0.09 mW at 1.8 V.

Two margins got thinner. The boost margin is 3 to 5 degrees lower, because the wider aux_p mirror lowers the
pole at its gates. At the crossings that were closest before it reads 62.51 deg (ff_m20C_1v98) and 61.34 deg
(ss_m20C_1v62_rclow), and 65.23 and 63.65 deg at ss and ff at 85 C, 1.62 V (boost_loop of the crossings
configuration). The headroom at ss_m20C_1v62 was already thin on main (50.85 mV, in the output sources) and is
50.63 mV now, in the aux_p sinks, because the new vfold sits about 6 mV lower there while vsrc gave the sources
4 mV. Raising the vbnc feed would give the sinks more at the cost of the NMOS cascode at ss 85 C, which sets the
gain row, so both rows pass with little to spare.

A third attempt was not made, since the second met both rows at both crossings.
