# Three failures of the CI run of b6d18c6

## The noise bench's operating point at ss_m20C_1v62

The noise deck holds the channel twice, in hold and in sample, and needs a DC operating point. With the ibias
mirror (XMin and XMvbpfeed in cells/bias.sp) at 4/2, dynamic and true gmin stepping, source stepping and the
transient operating point all failed at ss_m20C_1v62, every node ending at nan, so the noise row and the model
bench (which runs the same deck) gave no value there. The same deck converged at tt and ff, and every other bench
converged at every corner.

Cause: not found in full. With the rest of the cells unchanged, the deck converged at ss_m20C_1v62 with that pair
at 1/0.5, 3/1.5 and 5/2.5, and failed at 2/1 and 4/2 (an ngspice `op` of the run's own deck for each, edited in a
scratch copy). That points at the solver's path through the mirror's operating region rather than at a circuit
fault, since all five have the same W/L.

Fix: the pair is 3/1.5, nine times the area of the 1/0.5 units. `signoff sim signoff/kethold.toml noise` then
converged at all three corners (163.8, 142.4 and 192.6 uV, estimates). The deck's convergence is still a
matter of luck in this sense, and a change of the bias may bring it back; the deck sets no nodeset.

## The planted fault aux_p_inputs_swapped

Its patch swaps the two inputs of aux_p by editing the pair's lines, and the pair had gone from 12 to 24 um, so
the patch no longer applied and the fault check failed. The patch now follows the cell. `signoff run
signoff/kethold.toml --only faults` then caught it: ota_gain read -141 to 31 dB against 80 dB. That run was
stopped during its clean run of every row, after this fault and trim_unit_double_width had run and before
ores_released_early had, so it is not a full check of the faults.

## The typ bench's time-out

The typ run did not finish in 30 minutes, against 15.6 minutes in the CI run of 94b8b27. Its cause is not known;
the other long benches ran 1.2 to 1.9 times longer in the same run (`doc/notes/ci-time.md`).
