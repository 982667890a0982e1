# AC analysis of the channel in hold

Three problems met the first .ac runs of the hold-phase benches. The flip switches were never boosted because the transient began in hold, so their boot capacitors had not been charged. The benches now run three full sample and hold cycles before the long hold. A fixed pin on ctrl put the output common mode near 1.57 V through the loop's DC gain, which left the CM loop gain at 4 dB. ctrl is now pinned through 10 Gohm to a bench servo on the output common mode. At 85 C leakage moved the flip gates and the OTA inputs far from their transient values under a 10 Gohm pin, which cost 22 degrees of hold-loop margin. Those pins are now 1 Tohm during the transient and 10 to 100 Mohm, at the transient's final values, for .ac.
