# Bias start-up through the pair replica

With the gate of the input-pair replica on vcmi, the bias cell found a second operating point: vcmi at about vdd, the replica off, vbp pulled to ground and every PMOS source fully on, which held vcmi high. vcmi is fed from vbp, so the loop closed on itself. We tied the replica gate to vss. This removes the loop and costs about 0.15 V of Vsd match on the tail unit, which is small against its 0.5 to 1.1 V.
