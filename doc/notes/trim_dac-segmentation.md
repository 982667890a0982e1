# Trim DAC: unit size and segmentation for the MSB transition

## What failed

A trial with the top four bits thermometer-coded (15 segments of 4 units, WL 17.5 um2 per unit) did not reach the target. Over 40 mismatch samples at the typical corner the code 31 to 32 step had an rms error of 0.051 step, so 3 sigma was 0.15 step, and the worst step of one sample was 0.147 step.

## Cause

The kit's pfet_01v8 matches at 5.856 mV um for one device, and the units cannot run at a low gm/Id. With 0.56 uA and the iref node held at 0.35 V or more at ss, 1.62 V and -20 C, Vsg is limited to about 1.25 V. The units then sit in moderate inversion at gm/Id of 11 to 12.5 /V, so one unit's current varies by about 1.6 % at 17.5 um2. At a segment boundary the new segment is compared with all the binary bits below it, so the error grows with the square root of their total unit count. A fully binary DAC would need about 100 um2 per unit, or 6,500 um2 of gate area for 64 units.

## Fix

The top five bits are now thermometer-coded inside the cell (31 segments of 2 units, row and column decode in static gates), and bit 0 stays binary. The worst transition then compares 2 units with 1, so the units could shrink to W 3 um and L 4.5 um (13.5 um2, 1.1 um2 of gate area in all for 82 units). Over 40 samples the code 31 to 32 step has an rms error of 0.026 step (0.08 step at 3 sigma), and the worst step of any sample over all 63 codes is 0.10 step. At ss and -20 C the iref node sits at 0.39 V.

The sign-magnitude DAC that followed uses other units and 15 segments of 2 units on its magnitude bits (Trim DAC
in sign-magnitude).
