# Phase generator overshoot at ff

The first delay chains used long-channel inverters (L of 0.35 to 0.5 um). At ff, 85 C, 1.98 V their internal nodes overshot the rails by 0.2 to 0.3 V, which put up to 2.28 V across the oxide of the following stage. The weak stages were also driving the heavy gate load of the NAND gates and the cm drivers, whose Miller coupling kicked them past the rails. We now set each delay with a small inverter loading a MIM capacitor, and made the last stage of each chain stiff (1.5/3 and 1/2 um). The worst oxide voltage in the phase generator is now about 2.05 V at ff.
