# Comparator: latch state kicked back onto the StrongARM outputs

## What failed

In the first cut the NAND SR latch was driven straight from outp and outn. A +1 mV decision that followed a -10 mV one came out wrong at the typical corner, and the comparator kept repeating its previous decision.

## Cause

Only the latch gate whose stack was already enabled by the held state switched while outp and outn fell together at the start of a decision. Its output swung through the Miller capacitance of the NAND input back onto one StrongARM output and slowed that side's fall. This gave tens of millivolts of hysteresis in favour of the previous result.

## Fix

Each StrongARM output now drives one minimum inverter, which loads both sides alike whatever the held state, and the inverters set and reset a NOR latch. The bench alternates the sign of the 1 mV input so that hysteresis would show up. It resolves +-1 mV at both common modes and at all three corners.
