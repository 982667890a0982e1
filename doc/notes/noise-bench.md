# Noise bench

The noise bench estimates the differential output noise of a held sample as two independent parts: the kT/C
charge that the bottom-plate switches freeze on the summing nodes at the end of sampling, and the output noise
of the channel in hold. ngspice has no periodic noise analysis, so every figure below is an estimate.

## What the bench holds

The deck holds the channel twice, once in each phase, and both copies have the devices, sizes and wire loads
of the sampler, the CMFB and the channel top level. Each side has Cs as six 0.2 pF units and a 10/0.15
bottom-plate switch, and carries the wire loads on cin (22 fF), the summing node (3 fF in the sampler and 4 fF
to the OTA input) and the output (15 fF). Each output also carries the 1 pF next-stage load of the other
benches and the comparator input.

| Part | Sample copy | Hold copy |
|---|---|---|
| Input switch | closed, from 50 ohm | open |
| Bottom-plate switch | closed to vcmi | open |
| Flip switch | open | closed |
| Output reset | closed | open |
| CMFB | Cr across Cc, as in cm1 | Cr on vocm and vbctrl, as in cm2 |
| Trim DAC | its own copy, fed the reference current of the first | code 31, half step on |

A bootstrapped switch has no DC operating point because its gate charge sits on a floating capacitor. Each one
is therefore its 2 x 10/0.15 main pair, and a closed one has its gate held at its input-side level plus vdd by
a noiseless bench source. The gate drivers inside the bootstrap cell are left out. They only load the input
side (the OTA output, vocm or the input pin), never a plate of Cs.

The OTA inputs and ctrl have no DC path in hold, and noiseless servos rolled off below 1 mHz set them. The
open bottom-plate switch of the channel leaks about 80 fA at 27 C and 4 pA at 85 C. Through the 1 Tohm of the
summing-node servo alone this pulled the summing nodes 80 mV below vcmi at tt, so that servo now has a
common-mode loop to vcmi as well. The summing nodes then sit within 0.5 mV of vcmi at every corner.

## Sampled noise

When the bottom-plate switch opens, the summing node holds a charge whose noise is kT (Cs + Cb), where Cb is
everything on the summing node apart from Cs (OTA input, switch junction, wires). In hold that charge sits on Cs
alone, so each side contributes kT (Cs + Cb) / Cs^2 and the differential output gets

    v_sampled^2 = 2 kT (Cs + Cb) / Cs^2

The input switch opens later on a node that is already floating, so it adds nothing. The capacitance on the
input side of Cs does not enter.

The deck measures Cs and Cb at 1 MHz by driving a differential test current into the summing nodes of the sample
copy. Cs comes from a 0 V ammeter in series with each bank, and Cb is the rest of the summing-node admittance.
The OTA input is measured in differential mode, which is what the differential output sees. At tt_27C_1v80 on
the schematic the deck gives Cs = 1200 fF and Cb = 105.8 fF, so v_sampled = 86.7 uV. The old bench read the
voltage across Cs with both switches closed, kT / (Cs + Ca || Cb), and gave 74.9 uV.

The deck also runs .noise on the frozen charge itself. Both bottom-plate switch currents are copied into a
capacitor set to the measured Cs, so that run splits the sampled part between the devices (at tt, 52 % from the
bottom-plate switches, 19 % from the input switches and 28 % from the 50 ohm source). The analysis counts the
formula in the total and uses the run only for that split. The run gives 80.7 uV at tt, 7 % under the formula,
because the kit's nfet_01v8 closed at Vds = 0 has less channel noise than 4kT/Ron. A scratch deck with one closed
10/0.15 nfet (Vgs = 1.8 V) alone on an ideal 1 pF gave 57.1 uV at tt, 27 C, against 64.4 uV for kT/C. With
ideal resistors in its place the same charge probe gave kT (Cs + Cb) / Cs^2 to 0.1 %.

## Printed figures

`python3 -m analysis.noise` prints these after each run.

| Figure | Meaning |
|---|---|
| cs_ff, cb_ff | Cs and Cb per side, measured in the deck |
| sampled_uv | Bottom-plate kT/C from the formula, counted in the total |
| sampled_run_uv | .noise of the frozen charge, used only to split the sampled part |
| hold_uv | .noise of the differential output in hold, 1 kHz to 20 GHz |
| hold_below_1mhz_pct | Share of the hold noise power below 1 MHz, from its spectrum |
| hold_flicker_pct | Share of the hold noise power in the devices' 1/f terms, over the whole band |
| noise_uv | Total, the root sum of squares of sampled_uv and hold_uv |
| share_GROUP_pct | Share of the total power for each device group |

The core groups (pair, tail, sinks, sources, cascodes) are read from the gate net of each transistor in the run
folder's netlist of ota_core, so the extracted core, whose devices Magic renumbers, splits as the schematic
does. Its 18 dummy devices go to "other". The remaining groups are aux, trim, bias, comparator, switches and
source (the 50 ohm resistors).

## Figures per corner

From `signoff sim signoff/kethold.toml noise --corner CORNER`, with and without `--schematic`, on commit
2815c5a. All are estimates from .noise and the bottom-plate formula. The Cs spread follows the MIM corner.

| Corner | Core | Cs | Cb | Sampled | Hold | Total | Below 1 MHz | Flicker |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | schematic | 1200 fF | 105.8 fF | 86.7 uV | 278.3 uV | 291.5 uV | 7.9 % | 22.6 % |
| tt_27C_1v80 | extracted | 1200 fF | 118.1 fF | 87.1 uV | 282.4 uV | 295.5 uV | 7.9 % | 22.8 % |
| ss_m20C_1v62 | schematic | 1364 fF | 108.5 fF | 74.4 uV | 232.4 uV | 244.0 uV | 9.2 % | 26.5 % |
| ss_m20C_1v62 | extracted | 1364 fF | 121.1 fF | 74.7 uV | 239.9 uV | 251.3 uV | 9.4 % | 26.8 % |
| ff_85C_1v98 | schematic | 1048 fF | 102.9 fF | 101.8 uV | 354.8 uV | 369.1 uV | 6.6 % | 18.9 % |
| ff_85C_1v98 | extracted | 1048 fF | 115.0 fF | 102.3 uV | 344.4 uV | 359.3 uV | 6.5 % | 18.7 % |

Shares of the total noise power in percent, from the same runs. The tail and bias groups give under 0.001 %,
and the comparator and other groups under 0.002 %.

| Corner | Core | Aux | Sinks | Pair | Sources | Cascodes | Switches | Source | Trim |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | schematic | 41.1 | 34.1 | 6.8 | 5.7 | 2.1 | 6.7 | 2.5 | 0.86 |
| tt_27C_1v80 | extracted | 41.8 | 33.7 | 6.6 | 5.6 | 2.3 | 6.7 | 2.4 | 0.84 |
| ss_m20C_1v62 | schematic | 37.9 | 36.7 | 7.0 | 5.8 | 2.0 | 7.3 | 2.5 | 0.90 |
| ss_m20C_1v62 | extracted | 40.7 | 34.8 | 6.8 | 5.5 | 2.1 | 7.0 | 2.3 | 0.84 |
| ff_85C_1v98 | schematic | 48.7 | 29.0 | 6.1 | 5.3 | 2.1 | 6.0 | 2.0 | 0.75 |
| ff_85C_1v98 | extracted | 45.2 | 31.4 | 6.2 | 5.6 | 2.4 | 6.4 | 2.1 | 0.80 |

## What we found

At tt the total hardly moved (293.0 to 291.5 uV on the schematic, 297.1 to 295.5 uV extracted, against the old
bench on commit c990b16). The sampled part rose from 74.9 to 86.7 uV, and the hold part fell from 283.3 to 278.3
uV, mostly because the outputs now carry the channel's wire, reset and CMFB switch loads. A scratch copy of the tt
schematic deck without those loads gave 282.5 uV in hold. The sampled part is 7.6 to 9.3 % of the total power, so
the stretch row of 200 uV is still missed at every corner because of the hold noise. With the sampled part as it
is, the hold noise must come below 180 uV at tt, 186 uV at ss and 172 uV at ff.

The hold noise has little power at low frequency. Only 6.5 to 9.4 % of it lies below 1 MHz, while the 1/f terms of
the devices make 19 to 27 % (at tt, 13.6 % from the core sinks and 8.6 % from the aux amplifiers). The kit's
flicker terms therefore stay large well above 1 MHz, and most of the hold noise lies between 10 MHz and 1 GHz (81 %
at tt). The aux amplifiers and the core sinks stay the two largest groups at every corner, and the trim DAC gives
under 1 %.
