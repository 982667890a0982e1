# Bottom-plate switch resistance

With a 4/0.15 bottom-plate switch we measured 215 ohm at tt. The switch is in series with the 50 ohm source and the input switch while Cs tracks, so the tracking lag reached 0.42 ns, three times the figure the sampling-instant budget assumed. We widened the switch to 10/0.15, which gives 84 ohm at tt and 93 ohm at ss. The effective sampling instant now falls 0.07 to 0.19 ns after the clock edge over the corners. The larger channel charge of the switch is taken at the fixed level vcmi and is the same on both sides, so it appears as common mode.
