# A quieter OTA

The first-cut channel gave 291 to 369 uV of differential output noise against the 200 uV stretch row (estimates
from .noise on the channel-true noise bench, schematic, `doc/notes/noise-bench.md`). The plan aims at 150 uV at
tt_27C_1v80 and 169 uV at every corner. The OTA now meets the row at every corner with the extracted core (163.8, 142.4 and 192.6
uV in the CI run of aba8361, estimates), and misses the plan's aims of 150 uV at tt and 169 uV at every corner.

## What the OTA is now

| Part | Before | Now | Why |
|---|---|---|---|
| tail | 20 units, 200 uA | 44 units, 440 uA | slew and gm for 20 ns into hold with the larger load |
| input pair | 4 x 20/0.18 per side | 9 x 20/0.25 per side | gm about 2.7 mS; the longer pair has half the drain conductance |
| sinks | 25 units per side | 52 units per side, 520 uA | whole tail plus the one-sided trim plus 18 uA |
| NMOS cascodes | 15/0.3 | 36/0.3 | the replica's density at 310 uA |
| PMOS cascodes | 30/0.18 | 100/0.18 | Vdsat near 0.1 V for the top of the swing at 1.62 V |
| output sources | 13 x 3/0.5 per side | 31 x 4.5/0.5 per side | 310 uA at Vdsat 0.17 V |
| across the outputs | none | 1.5 pF MIM | noise-limiting capacitance for the differential mode only |
| aux_p | 15 uA tail, 15 fF | 30 uA tail, 55 fF | lower noise density and a narrower noise band |
| Cs per side | 6 units, 1.2 pF | 12 units, 2.4 pF | the bottom-plate kT/C term falls from 87 to 62 uV at 27 C |

The capacitor across the outputs counts twice for the differential mode and is cleared by the output reset in
every sample phase, so it leaves the common-mode loop and the reset alone. Power at tt_27C_1v80 was 2.92 mW
(`signoff sim signoff/kethold.toml record --corner tt_27C_1v80 --samples 0` on f286690, extracted core, with
the offset-binary trim DAC of c990b16), and the CI run's figure is in the datasheet.

## Where the noise goes

The split is from `signoff sim signoff/kethold.toml noise --corner CORNER --samples 0` with the extracted core
on the cells that follow the CI run of b6d18c6 (vfold from one wide diode, the 3/1.5 ibias mirror, aux_p with
L = 0.25 mirror cascodes), whose devices the bench groups by their gate nets. Every figure is an estimate from
.noise, and the sampled part is the bottom-plate formula. The switches' and the 50 ohm source's lines are their
shares of both .noise runs, so they overlap the sampled line. The first table of this section, on cae2b29, read
162, 141 and 192 uV, with 86, 73 and 106 uV from the aux amplifiers: a vfold 17 mV lower at tt put 9 uV more of
the aux noise through the sinks' drain conductance, and 8 mV of it was taken back
(`doc/notes/ota-crossing-mismatch.md`).

| Group | Budget at 27 C | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|
| sampled (bottom-plate kT/C) | 75 uV | 62 uV | 53 uV | 73 uV |
| input pair | 60 uV | 43 uV | 37 uV | 51 uV |
| core sinks | 80 uV | 103 uV | 90 uV | 119 uV |
| aux amplifiers | 40 uV | 89 uV | 78 uV | 106 uV |
| output sources and cascodes | 40 uV | 49 uV | 41 uV | 58 uV |
| trim DAC at zero trim | 10 uV | 0.15 uV | 0.14 uV | 0.17 uV |
| switches, both phases | | 55 uV | 48 uV | 65 uV |
| 50 ohm source | | 33 uV | 28 uV | 37 uV |
| total | 140 uV | 164 uV | 142 uV | 193 uV |

The hold part is 151, 132 and 178 uV. Of the hold power 11 to 15 % lies below 1 MHz, and the devices' 1/f
terms are 28 to 38 % of it, so flicker noise of the NMOS devices reaches well above 1 MHz. The sinks and the
aux amplifiers are still over their budget lines, and the ff corner is 1.18 times tt. The trim DAC puts no
current on the folding nodes at zero trim. With 10 steps on one node the first-cut OTA saw 13.8 uV from it at
tt (`doc/notes/trim-sign-magnitude.md`), which the quieter OTA's pair of twice the gm should about halve.

## How the levers came out

Each step below is one `signoff sim ... noise --schematic` run on a scratch copy, totals at tt and ff. The
first rows used the earlier noise bench, whose sampled part read 75 uV at 27 C.

| Step | tt | ff | Settling 20 ns into hold at ss_m20C_1v62 |
|---|---|---|---|
| 1 pF across the outputs, core unchanged | 204 uV | | 11.2 mV |
| tail 400 uA with the core scaled, 1.5 pF | 198 uV | | 0.54 mV |
| and aux_p at twice the current | 182 uV | 228 uV | 0.59 mV |
| and 2 pF instead of 1.5 pF | 170 uV | 213 uV | 3.1 mV |
| tail 480 uA, 1.5 pF | 187 uV | 237 uV | 0.10 mV |
| tail 440 uA, 1.5 pF, aux_p doubled (channel-true bench from here) | 192 uV | 241 uV | 0.24 mV |
| and Cs 2.0 pF | 175 uV | 221 uV | |
| and the pair at L = 0.25 | 173 uV | 208 uV | 0.35 mV |
| and aux_p Ccomp 45 fF | 170 uV | 204 uV | 0.33 mV |
| and Cs 2.4 pF, Ccomp 55 fF | 164 uV | 197 uV | 0.29 mV |

A larger capacitor alone buys noise at the cost of settling. The 20 ns point (the 20 MS/s hold) sets how much
capacitance a given tail current can drive, and the 3 mW power limit sets the tail current, so the capacitance
stops at 1.5 pF. The aux noise did not fall as the square of C_fold / C_L: its spectrum at tt lies 74 % below
100 MHz, inside the hold loop's band, because the aux input noise that the boost loop forces onto the folding
node drives the node's conductance (the pair's and the sinks' output conductance) as well as its capacitance.
The longer pair halved that conductance, which moved ff most.

Two levers failed. A longer aux_p sink at the same W/L (3/1 for 1.5/0.5) changed nothing. Sinks of another
size than the vbn unit change the mirror ratio and the branch currents, so those runs were discarded.

## What is left

The sinks give 105 uV at tt against 80 uV. Their noise is set by I_sink / V_dsat with about 0.25 V at the
folding node, and the sink rule fixes I_sink. The next levers are a higher vfold with a lower-Vdsat NMOS
cascode, and a lower-flicker sink unit (the reference and every vbn mirror would change with it). The aux
amplifiers give 86 uV against 40 uV, most of it from the aux_p sinks.
