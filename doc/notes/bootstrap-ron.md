# Bootstrap switch resistance

A single 10/0.15 main switch gave 99 to 119 ohm at ss, 1.62 V and -20 C over inputs of 0.4 to 1.2 V, about twice the 60 ohm we wanted. The boosted gate reaches only about 0.85 vdd above the input after charge sharing with the gate load, and the kit's short NMOS has a low effective mobility at that overdrive. We doubled the main switch to two 10/0.15 devices in parallel. Ron is now 52 to 64 ohm at ss over the same range, while Vgs falls only from 1.43 V to 1.37 V because Cboot stays at 0.3 pF.
