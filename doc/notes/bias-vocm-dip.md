# vocm under the CMFB refresh switches

With the vocm buffer at 10 uA and 1 pF of decoupling, vocm fell by 190 mV each time the two bootstrapped refresh
switches of the CMFB closed, and its average sat 43 mV below vdd/2. Each switch takes about 0.1 pC a cycle from
its input side to lift its boot capacitor and gate. Doubling the buffer current to 20 uA and the decoupling to
2 pF brought the average error to 21 to 22 mV at every corner (cm_loop, schematic).

## Where the 21 mV came from

We took the buffer apart on its own (the bias block alone, then with the CMFB cell and its clocks, schematic):

| Part | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| Divider node against vdd/2 | 0.0 mV | 0.0 mV | 0.0 mV |
| Buffer offset at DC, no load | -4.1 mV | -6.0 mV | -2.2 mV |
| Average under the switched load | -21.3 mV | -21.6 mV | -21.6 mV |

The divider is exact, because its two diodes see the same Vgs and Vds. The DC offset was the Vds mismatch of the
five-transistor stage: the diode side sat at vdd - Vsg of the 4/1 loads (0.55 V at tt) and the output side at
vocm (0.90 V), and the 20/0.5 input pair has about 2.8 uS of output conductance, so the 0.35 V difference showed
up as about 1 uA of unbalance. The larger part, about 17 mV, was the switched load. The refresh switches draw
about 2 uA on average, and the closed-loop output resistance of a single stage is close to 1/gm of its pair,
about 8 kohm here. The average of vocm only depends on that DC resistance, so more decoupling moved the dip
around but never the average.

## Fix

The buffer now has two stages. The first is the same NMOS pair and PMOS mirror, with the feedback on the
diode side. The second is a 20/0.5 PMOS common-source stage on ten vbn sink units (100 uA). The PMOS runs at
the loads' current density, so the first-stage output sits at the diode's level and the systematic offset is
left to the first stage's gain. A 1 pF Miller capacitor in series with a triode NMOS (2/1, gate at vdd) puts
the zero in the left half-plane. The buffer takes 110 uA more than before, about 0.2 mW at 1.8 V.

| Figure (schematic) | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| Offset at DC, no load | -0.03 mV | -0.67 mV | 0.24 mV |
| Loop crossover | 29 MHz | 22 MHz | 38 MHz |
| Loop phase margin | 79 deg | 70 deg | 89 deg |
| Average under the switched load, bias and CMFB alone | -0.32 mV | -0.94 mV | -0.11 mV |

The loop figures come from an .ac run of the bias block alone with a voltage probe in the feedback path, which
is not one of the project's benches.

In the channel (cm_loop, schematic, after the change) the figures are:

| Row | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| vocm_level, vocm against vdd/2 | 0.32 mV | 0.95 mV | 0.13 mV |
| vocm against vdd/2 at the end of the refresh phase | 0.03 mV | 0.72 mV | 0.24 mV |
| output_cm, running output common mode against vdd/2 | 3.2 mV high | 4.5 mV low | 9.2 mV high |
| ota_headroom, least Vds - Vdsat | 69.2 mV | 50.6 mV | 73.9 mV |

Before the change cm_loop gave 21.2 to 22.2 mV for vocm_level and 11.4 mV for output_cm at ss_m20C_1v62.

## Headroom in hold

The headroom is now read in cm_loop, in the hold state that the clocked transient leaves: the summing nodes and
the flip gates are pinned at their settled values and the output common mode is servoed to its running average.
The OTA core is read through replica probes, bench devices of the core's sizes whose terminals follow the
core's nets, because the extracted core renumbers its devices. At ss_m20C_1v62 the probes gave the same Vds and
Vdsat as the schematic devices to six digits. The least margin at ss is the output source units (Vsd 256 mV
against Vdsat 206 mV), which is set by vsrc from the bias replica and barely depends on the output common mode.
It fell from 51.2 mV in the old point to 50.6 mV. We think the cause is the summing nodes, which sit 70 mV above
vcmi in hold, so the tail has less Vsd and the sources carry a little more of the folding current.
