# Hold noise above the stretch limit

All figures in this note are estimates from .noise on the schematic, with junction areas and estimated wire
loads, from `signoff sim signoff/kethold.toml noise --corner CORNER` unless a line says otherwise. They come from
the bench as it was before it took the channel's sampler, CMFB and wire loads, when its sampled part was the
voltage across Cs with both switches closed. The note Noise bench gives the figures of the present bench. The
stretch limit is 200 uV rms of differential output noise, and the plan aims at 160 uV.

## The operating point of the noise bench

The first noise bench gave 200 uV at tt_27C_1v80, 122 uV at ss_m20C_1v62 and 363 uV at ff_85C_1v98. Its
summing nodes had no DC path, so .op hit a singular matrix at sump and ctrl at every corner and ngspice fell back
to a transient operating point. That point was wrong. Rerunning the old bench at tt with today's cells gave the
same 200.2 uV, with the outputs at 0.28 V instead of vdd/2 and the aux_p output (the NMOS cascode gate) at
1.52 V, against its boosted level near 1.09 V. The aux_p loops were stuck at a rail, so their noise hardly
reached the output (5 % at tt).

The summing nodes now go through noiseless 1 Tohm resistors to bench sources at vcmi, moved by a differential
servo on the outputs that is rolled off below 1 mHz. A common-mode servo to vcmi was added to it later, when the
bench took the channel's open bottom-plate switch, whose leakage pulled the summing nodes down. The .op
converges by gmin stepping at every corner, with no transient fallback. The bench prints its DC levels, which
agree with those of the clocked transient in cm_loop (schematic, the output common mode averaged over five
cycles, the rest over the last 30 ns of hold) except for the summing nodes:

| Node | tt noise .op | tt cm_loop | ss noise .op | ss cm_loop | ff noise .op | ff cm_loop |
|---|---|---|---|---|---|---|
| Output common mode (V) | 0.900 | 0.903 | 0.809 | 0.806 | 0.990 | 0.999 |
| ctrl (V) | 0.619 | 0.615 | 0.354 | 0.351 | 0.902 | 0.898 |
| Summing nodes (V) | 0.158 | 0.208 | 0.163 | 0.234 | 0.162 | 0.209 |

The summing nodes sit 50 to 70 mV above vcmi in hold. Moving the noise bench's summing nodes to the transient's 0.208 V at tt changed the estimate from 295.6
to 295.5 uV (a modified copy of the bench, not a project bench), so the bench keeps vcmi.

| Corner | Sampled | Hold | Total | aux | Core sinks | Pair | Sources | Switches |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 74.9 uV | 286.0 uV | 295.6 uV | 42.5 % | 34.3 % | 7.0 % | 6.0 % | 5.5 % |
| ss_m20C_1v62 | 65.1 uV | 236.3 uV | 245.1 uV | 37.9 % | 38.0 % | 7.3 % | 6.0 % | 6.2 % |
| ff_85C_1v98 | 87.4 uV | 365.6 uV | 375.9 uV | 50.4 % | 28.8 % | 6.3 % | 5.6 % | 4.6 % |

So the row is missed at every corner, not only at ff, and the aux share holds at all three.

## Where the aux_p noise lies

At ff the four sink devices of the two aux_p amplifiers give 209 uV of the 366 uV hold noise, and aux_p as a
whole 266 uV. Their noise is broadband. Integrating the .noise spectrum of the four sinks from 1 kHz (a
modified copy of the bench that writes the per-device spectra), 10 % of their power lies below 2 MHz, half
below 158 MHz, 75 % below 355 MHz and 90 % below 631 MHz. The aux_p crossover at ff is 316 MHz (boost_loop).
Inside the boost loop the aux_p input noise is forced onto the folding node, whose capacitance turns it into a
current into the output. Above the hold loop's bandwidth the aux output itself still moves the cascode gate.

## Attempts at ff_85C_1v98

| aux_p change | aux_p crossover | aux_p margin | Total | aux share |
|---|---|---|---|---|
| none | 316 MHz | 64.9 deg | 375.9 uV | 50.4 % |
| Ccomp 10 to 20 fF | 243 MHz | 71.4 deg | 356.9 uV | 45.9 % |
| input pair 6/0.18 to 18/0.18, Ccomp 30 fF | 206 MHz | 68.9 deg | 344.8 uV | 42.1 % |
| twice the current in every branch, input pair 12/0.18, Ccomp 40 fF | 295 MHz | 69.1 deg | 328.7 uV | 35.8 % |

The crossover and margin come from boost_loop at ff, the noise from the noise bench at ff. A narrower aux band
removes only the top of the spectrum, and a wider input pair gains little gm, because the aux_p pair already
runs near weak inversion. Doubling the current helps as the square root, since the sink noise referred to the
aux input falls as 1/I.

None of these can meet the row at ff. Without any aux noise at all the rest of the hold noise and the sampled
noise still add to 265 uV at ff (and 224 uV at tt, 193 uV at ss), and 202 uV of it comes from the core's 50
sink units. The core is being drawn and was left alone, so every aux_p change was taken back, and boost_pm,
hold_pm and settle were not rerun for it. The next step is in the core: a lower sink gm at the same current (a
longer or degenerated sink) or a smaller folding-node capacitance, and only then a stronger aux_p.
