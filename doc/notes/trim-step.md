# Trim step above 0.8 mV

The trim step is two units divided by the pair's gm. The plan took gm as 1.6 mS, but the input pair reaches
1.39 mS at tt, 1.27 mS at ff and 1.51 mS at ss (trim_step bench, schematic). With the first reference of 18 units
(0.55 uA a unit) the step was 0.85 mV at tt and 1.0 mV at ff, against the 0.8 mV of the specification.

The first version of the trim_step bench also divided the output current by half the differential input step,
which read gm twice too high and the step twice too low. The two operating points are 1 mV apart, and the bench
now says so.

The reference now has 24 units, so one unit is about 0.42 uA. The step is 0.64 mV at tt, 0.75 mV at ff and
0.54 mV at ss, and the range is about +-20 mV at tt.

The sign-magnitude DAC that followed sets the step with its own reference count (Trim DAC in sign-magnitude,
Step size).
