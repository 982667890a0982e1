# Gain-boost loop stability

The first aux_n crossed over at 900 MHz with 5 degrees of phase margin, and aux_p at 460 MHz with 48 degrees. aux_n was too fast for the pole at the PMOS cascode source, whose own n-well adds to the node. aux_p had a mirror pole near 500 MHz from 4.6/0.5 PMOS loads.

We added a 50 fF MIM at the aux_n output and a 10 fF MIM at the aux_p output, and shortened the aux_p mirror to 0.25 um. The loops now cross at 250 to 340 MHz with 64 to 70 degrees, above the hold loop's 140 MHz.
