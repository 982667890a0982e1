# Settling bench without a settled CMFB

The first settling bench clocked the channel with 50 ns sample phases and 500 ns holds from the start. The held
step came out at 0.534 V instead of 0.6 V, with the outputs near 1.7 V and the OTA inputs near 0.7 V. The SC-CMFB
moves ctrl by about a third of its error each cycle, and ctrl starts wherever the operating point leaves it, so
four long cycles were far too few for the output common mode to reach vocm. The OTA inputs rose with it and the
input pair ran out of headroom.

The bench now runs 20 cycles at 10 MS/s before the step and the long hold. The held value is then 0.59992 V and
the error 40 ns into the hold is 0.2 uV at tt_27C_1v80 (schematic). The start-up row covers how long the CMFB
needs after power-up.
