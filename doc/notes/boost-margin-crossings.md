# Gain-boost margin at two crossings

The boost_loop bench with the extracted OTA core gave 62.8, 64.1 and 61.5 degrees at the three sign-off corners
(CI run of 6f2bbf6). The whole `make crossings` run after it, on the same design, gave 59.6 degrees at
ff_m20C_1v98 and 59.2 degrees at ss_m20C_1v62 with the MIM capacitors and resistors at their low corner, against
the 60 degrees of the row boost_pm. Every other crossing kept at least 62.1 degrees. The schematic, with 4 fF of
estimated wire load on each folding node, had given 64.5 to 65.4 degrees at the sign-off corners. The extracted
core carries about 38 fF on each folding node, and the margin lost about 2 to 3 degrees at every corner.

## Fix

Both auxiliary loops were short, not only aux_p. Runs of `signoff sim crossings/kethold.toml boost_loop` at the
two crossings, one capacitor changed at a time, gave these margins (extracted core):

| aux_p Ccomp | aux_n Ccomp | aux_p loop, ff_m20C_1v98 / ss_m20C_1v62_rclow | aux_n loop, same |
|---|---|---|---|
| 10 fF | 50 fF | from the crossings run: 59.6 deg at the worse loop | |
| 15 fF | 50 fF | 66.9 / 64.6 deg | 59.6 / 59.2 deg |
| 10 fF | 60 fF | 62.9 / 60.1 deg | 63.5 / 63.2 deg |
| 15 fF | 60 fF | 66.9 / 64.6 deg | 63.5 / 63.2 deg |

We keep 15 fF on aux_p and 60 fF on aux_n. Each loop's crossover falls by about 15 %, to 283 to 302 MHz
(aux_p) and 224 to 257 MHz (aux_n) at the sign-off corners. The hold loop still crosses at 136 to 139 MHz, so the
least ratio of the boost_window row drops from 1.90 to 1.66, and the folding-node pole stays near 2.4 GHz.

With both capacitors, `signoff sim signoff/kethold.toml boost_loop loop` at the three sign-off corners gave
boost_pm 66.6, 68.6 and 65.3 degrees (tt_27C_1v80, ss_m20C_1v62, ff_85C_1v98), hold_pm 83.1 to 84.0 degrees and
boost_window 1.66 to 1.85, and settle at ss_m20C_1v62 read 0.0018 mV. These are extracted-core runs. The whole
crossings table in doc/crossings.md has not been rerun with the new capacitors.

The later change to aux_p for the OTA's headroom at 85 C and 1.62 V (a cascode gate of its own and a mirror
twice as wide, doc/notes/ota-hot-low-supply.md) lowered the pole at the mirror gates and took 3 to 5 degrees
off these margins. In the CI run of commit 292f019 boost_pm reads 63.2, 65.6 and 62.0 degrees at the three
corners, and boost_loop alone gave 62.5 degrees at ff_m20C_1v98 and 61.3 degrees at ss_m20C_1v62 with the
passives low, both from extracted-core runs.
