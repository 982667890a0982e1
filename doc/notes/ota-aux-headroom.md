# aux_p mirror headroom at ss

aux_p drives the NMOS cascode gate at about 1.1 V at ss, 1.62 V and -20 C, which leaves about 0.5 V for its PMOS mirror and cascode. With the mirror at 2.3/0.25 the output-side mirror device kept only 33 mV above Vdsat. Widening it to 4.6/0.25 lowered Vdsat to about 0.14 V, and the least margin over the OTA is now 55 mV at ss.
