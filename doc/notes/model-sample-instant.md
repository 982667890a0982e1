# Sampling instant of the sampler bench against the channel

The model takes its sampling instant from the sampler bench (sample_delay_ns), and the record's analysis fits
one to the transistor record (sample_instant_ns). At tt_27C_1v80 the first sampler bench gave 0.115 ns and
the record 0.135 ns, both against the 50 % point of the falling clock. A 20 ps error is worth about 0.26 mV
rms of the model's agreement at 4.84 MHz full scale (12.9 mV rms per ns), a quarter of its 1 mV.

The reference edge, the threshold, the 50 ohm clock source and the read point were the same in both, so we
measured the instant on the whole channel with the decks' own header and netlist (extracted OTA core, tt), by
feeding a ramp of 20 V/us differential through 50 ohm that crosses zero at a falling clock edge and reading the
held output 1 ns before the end of hold. That gave 0.1356 ns, which agrees with the record, so the record's
fit was right and the sampler bench was early. That ramp deck was a copy of the record deck run once at tt and
is not kept in the project. Three things in the sampler bench differ from the channel:

| Cause | Sampler bench | Channel | Shift |
|---|---|---|---|
| wire loads on s1, s1e, s2, rst, cm1, cm2 and the sum nodes | none | as in the channel netlist | +4.6 ps |
| stand-in for the OTA input on each sum node | MIM of 8.8 by 8.8 um, sum nodes follow the top plates by 0.872 | the OTA, 0.909 | +5.4 ps |
| the hold phase, held output against the charge frozen on the sum nodes | not simulated | | +5.6 ps |

The sum-node voltage during tracking is the Cs current through the s1e switch, about 2 mV differential at this
slope, so the charge estimate depends on how much capacitance sits on the sum node. The bench used to assume
0.166 pF for it. It now reads the ratio by which the sum nodes follow the top plates between the s1e and s1
edges, where only the top plates move, and uses that ratio (printed as beta, the hold loop's feedback factor) in
the charge estimate. It also carries the channel's wire loads, and its stand-in for the OTA input is a 7 by 7 um
MIM, which gives the channel's ratio (0.911 against 0.909).

With that the sampler bench gives 0.122 ns at tt. The remaining 14 ps are the hold phase's 6 ps and about 8 ps
by which s1e falls later in the channel than in the sampler bench (0.382 ns against 0.373 ns after the clock
edge). We have not found the cause of the latter. The phase generator sees the same clock source and, since
this change, the same loads in both.

| Corner | sample_delay_ns (sampler bench) | sample_instant_ns (record) | agree_rms_mv |
|---|---|---|---|
| tt_27C_1v80 | 0.122 | 0.135 | 0.179 |
| ss_m20C_1v62 | 0.201 | 0.218 | 0.222 |
| ff_85C_1v98 | 0.078 | 0.091 | 0.195 |

These come from the model bench at each corner (extracted OTA core). The 13 to 17 ps left cost 0.17 to 0.21 mV
rms, and the model's agreement stays well inside 1 mV, so we keep the sampler bench as the source of the instant.
