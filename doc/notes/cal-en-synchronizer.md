# Synchronizing en

en comes from the chip's control logic and is asynchronous to clk. It used to feed the state machine of
`cal_sar` directly, so an en edge close to a clock edge could leave part of the state machine's flops in the
new state and part in the old, and a short high pulse on en could start a search for one cycle.

en now passes two flops before it reaches the search. Both flops are cleared by en itself, at once, and the
second one drives the asynchronous reset of every other flop of the block. This is the usual reset
synchronizer: the reset is asserted as soon as en falls and released just after a clock edge.

| en event | What the block does |
| --- | --- |
| falls, at any time | every output returns at once to its reset value (code 011111, half on, cal, ores, strobe and done low) |
| rises | the first edge after it loads the first flop, the second releases the search, and done rises on the 53rd edge |
| high for less than one clock | nothing, because the fall clears the first flop before the second can take it |
| low for less than one clock | one whole new search, timed from the rise as above |

We gave the synchronizer flops a reset because without one a high pulse that spans one clock edge passes the
chain and raises cal and ores for one cycle. Icarus also leaves such flops unknown until two edges have passed
with en low. With the clear, the reset test runs unchanged and reads no unknown output.

## Latency

The search itself is still 2 + 6 x 8 = 50 cycles. The two synchronizer cycles move done from the 51st to the
53rd clock edge after en rises. In the cal bench at ss_m20C_1v62 (mismatch sample 1, extracted core) done came
5.290 us after en, against 5.090 us before, and the limit is 10 us. In cosim_smoke at tt_27C_1v80 both searches
took 5.225 us.

The cal bench reads the offsets and the code 0.2 us later (7.17 to 7.198 us and 7.2 us, with the transient
at 7.3 us), so the read is still four cycles after done. The typ bench runs 0.2 us longer (12.9 us, code read at
12.8 us), because its record is the last 64 hold phases and its first held sample must still come after done.
cosim_smoke reads 0.37 us and 0.17 us after its two done edges and needed no change.

## Timing

en leaves static timing with a false path, since it reaches the logic only at the synchronizer's clear
pins. The release of the search's reset is launched by clk, so its recovery and removal are timed. After the
OpenROAD flow the worst hold-type slack is now this removal check, 0.16 ns at the fast corner with the 5 %
derate, and the worst data hold slack is 0.21 ns.

## Logic bench

`tests/logic/sar_tb.sv` drives `cal_sar` from the channel model (`kethold_channel`) and checks the outputs
between every pair of clock edges against the sequence that a correct search gives for the expected code. It
also checks the code, the edge on which done rises, the number of strobes and of cal rises, the model's residual
after done, and that the code stays put for 20 cycles after done while the model's offset is reversed.

| Cases | Count |
| --- | --- |
| offsets from -30 to +29.8 mV in 0.61 mV steps, at trim steps of 0.5, 0.547, 0.65, 0.765 and 0.8 mV | 495 |
| 0.02 steps either side of each of the 63 decision thresholds, at the same trim steps | 630 |
| en rising 0.5 to 99.5 ns after a clock edge, in 9 ns steps | 12 |
| high pulses of 2, 45 and 98 ns at five phases | 15 |
| low pulses of 0.5 to 95 ns during a search and after done | 5 |

The bench reads 0 failures in 1157 cases. We also ran it on four wrong versions of the logic. The version
without the synchronizer gave 3439 failures, a plain two-flop synchronizer without the clear 1149 (the high
pulses among them), ores released one cycle early 1142 and a bit kept on the wrong comparator sense 3254.

The model takes trim_polarity = -1, but the search assumes that a higher code raises the offset (the row
trim_polarity holds the transistors to that), so with -1 it runs to the wrong end of the range. The bench
therefore runs +1 only.

In the bench's first version every search after the first one failed at once. The task that waits for done
read the count of edges since the rise of en in the same time step as the rise, before the block that counts
had run. It now waits for one clock edge first.
