# Gain-boost margin at two crossings

The boost_loop bench with the extracted OTA core gave 62.8, 64.1 and 61.5 degrees at the three sign-off corners
(CI run of 6f2bbf6). The whole `make crossings` run after it, on the same design, gave 59.6 degrees at
ff_m20C_1v98 and 59.2 degrees at ss_m20C_1v62 with the MIM capacitors and resistors at their low corner, against
the 60 degrees of the row boost_pm. Every other crossing kept at least 62.1 degrees. The schematic, with 4 fF of
estimated wire load on each folding node, had given 64.5 to 65.4 degrees at the sign-off corners. The extracted
core carries about 38 fF on each folding node, and the margin has lost about 2 to 3 degrees at every corner.

Nothing has been changed for it yet. The aux_p compensation capacitor is the known lever: with 20 fF in place of
10 fF the schematic gave 71.4 degrees at ff_85C_1v98 (doc/notes/noise-aux-ff.md). Its crossover then falls, so
the boost_window row must be checked at the same time. The two cases are listed in signoff/pending. The case at
ss_m20C_1v62_rclow can't be a row of the channel's configuration, because a row's `at` sets supply and
temperature but not the passives' corner.
