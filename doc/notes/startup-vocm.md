# Start-up at the slow corner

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
cascode nodes stay within 1 mV. A common mode that moves with ctrl fixed points at the read point or the
simulation's accuracy at that instant rather than at the CMFB, but this is not found yet, and the row is open.
