# Start-up time

The first CI run gave a start-up time of 3.9 us at ss_m20C_1v62 against the 2 us limit (1.0 us at ff and 1.2 us
at tt, schematic). vocm was the slow node. The vdd/2 divider was two 1/1 PMOS diodes, which at -20 C and 1.62 V
carry about 1.2 nA, so the divider node and its 0.1 pF filter crept towards vdd/2 for about 3 us. The current of
such a divider in weak inversion moves by three decades between ss and ff (1.2 nA to 0.96 uA for 1/1).

The diodes are now 2/0.15, which carry 0.65 uA at ss, 20 uA at tt and 78 uA at ff, and vocm settles 0.1 us after
the ramp at ss. That alone gave 2.8 us at ss, because the output common mode, read at the end of each hold, took
isolated steps of 10 to 20 mV long after it had settled. The steps came from the bench's 0.5 ns step limit, which
lets ngspice stride across the bootstrap and CMFB charge transfers, and they appeared with both solvers. With the
0.2 ns limit of the other channel benches the output common mode settles smoothly to 785 mV, and the start-up
time at ss is 1.4 us.

The next CI run, with both changes, met the row at ss_m20C_1v62 (1.40 us) and ff_85C_1v98 (1.10 us), but not at
tt_27C_1v80. There the output common mode, read 1 ns before each hold ends, reaches vdd/2 within 1.2 us and then
wanders between 893 and 909 mV from cycle to cycle until the end of the run, while ctrl, the folding nodes and the
cascode nodes stay within 1 mV.

## Output common mode wander at the typical corner

A steady ctrl does not clear the CMFB. In hold, ctrl sits where the output sources balance the sinks, and the
output common mode is whatever the charge on the ctrl node puts across Cc. From ctrl to the output common mode
the gain through the output sources is about 140 (in the first run, 0.08 mV of ctrl went with 11 mV of output
common mode), so ctrl holding within 1 mV said nothing about the output common mode.

We saved both plates of Cr and the phases and followed the charge cycle by cycle in a 4 us copy of the bench
(tt_27C_1v80, schematic). Cr is refreshed to vbctrl - vocm = -279.9 mV within 0.1 mV every cycle. In the first
nanosecond after cm2 falls, though, the vocm-side bootstrapped switch turns off, and its Mcb pulls the bottom
plate of its boot capacitor to ground while Mbot still joins that plate to vocm. vocm dips by 100 to 130 mV and
the switch's gate charge lands on the floating Cr, whose two plates drop together by 0.3 to 0.5 V. What Cr holds
afterwards was -245.8 to -277.4 mV, a different value each cycle. When cm1 closes, each difference is a fresh
charge step on the ctrl node, which the loop removes by only about a third a cycle. The output common mode therefore
fell by 5 to 12 mV in single cycles and crept back in between.

cm2 falls in about 0.1 ns, and the solver crossed the whole race in one or two steps. We ran the same deck at
reltol 1e-4 with KLU, at 1e-4 with the default solver and at 1e-5 with KLU. In all three, Cr holds -267.7 to
-268.0 mV after every refresh, and the output common mode rises smoothly to 901.5 mV, the three runs agreeing
within 0.2 mV. The circuit is periodic, and the wander came from the default reltol of 1e-3. The same mechanism
probably made the isolated steps at ss with the 0.5 ns step limit.

The start-up bench now runs at reltol 1e-4, which takes about a quarter more time steps. The refresh switches still
shift Cr by 12 mV the same way each cycle, which leaves the output common mode about 6 mV above vocm, and vocm
still dips for a few nanoseconds at each cm2 edge. Both fall inside the output_cm and vocm_level rows. The other
channel benches still run at the default reltol. Their figures are differential, and we have not checked how much
the same error moves them.

With this change the row is met at every corner. The figures below come from one `signoff sim signoff/kethold.toml
startup` run at each corner, on the schematic. At tt the output common mode settles to 901.5 mV and then stays
within 0.2 mV to the end of the run.

| Attempt | Change | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|
| 1 | reltol 1e-4 in the start-up bench | 1.10 us | 1.20 us | 1.00 us |
