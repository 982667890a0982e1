# OTA current ratios and narrow devices

The first OTA drew its sinks, tail and output sources from single wide devices mirrored off narrow bias diodes (0.82 um and 3 um wide). At ss, 1.62 V and -20 C the sinks carried 280 uA instead of 245 uA, the tail 142 uA instead of 200 uA, and ctrl settled 95 mV below vbctrl. The cause is the width dependence of the SKY130 thresholds: at the same Vgs a 20 um NMOS carries about 50 % more current per micron than a 0.82 um one, and narrow PMOS carry more than wide ones. Channel-length modulation between diodes at Vds = Vgs and sinks at 0.25 V added to it.

We now build every mirrored device from one unit (NMOS 1/0.5, PMOS 3/0.5, 10 uA each) and repeat instances: 25 sink units per side, 20 tail units and 13 source units per side. The reference units in the bias cell sit at the same drain voltage as the OTA's: the sink unit under a replica cascode at vfold, the source unit under a replica cascode at vsrc, and the tail unit under a replica of the input pair. ctrl now lands within 2 to 12 mV of vbctrl at all three corners.
