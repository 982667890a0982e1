# vocm under the CMFB refresh switches

With the vocm buffer at 10 uA and 1 pF of decoupling, vocm fell by 190 mV each time the two bootstrapped refresh switches of the CMFB closed, and its average sat 43 mV below vdd/2. Each switch takes about 0.1 pC a cycle from its input side to lift its boot capacitor and gate. We doubled the buffer current to 20 uA and the decoupling to 2 pF. The average error is now about 21 mV, and vocm is within 2.4 to 6.8 mV of vdd/2 at the end of the refresh phase, when Cr samples it. The remaining dip matters to anything else that uses vcm, so a buffer with a stronger output stage is still wanted.
