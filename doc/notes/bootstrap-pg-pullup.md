# Bootstrap PMOS gate pull-up

The pull-up of the Mtop gate (pg) first ran from the top plate with its gate on the switch gate, as in many published versions. At turn-off the switch gate falls before the bottom plate has been grounded, so pg was lifted to in + vdd, up to 3.2 V at ff, while Mpd's gate was already at vss. We now pull pg up to vdd with a PMOS gated by the on clock. Mtop can conduct briefly at turn-off for high inputs, which costs some Cboot charge that the charge device restores within the off phase. We also widened Mcb to 5 um so that the top plate falls quickly.
