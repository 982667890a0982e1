# Bootstrap bottom plate dip at turn-on

At ff, 1.98 V the first version overstressed Mstart, with 2.5 V from gate to source. When the switch turns on, Mtop draws charge from Cboot into the gate node before Mbot has connected the bottom plate to the input. The bottom plate floats during that time and was pulled about 0.45 V below vss. We added Mlift, an NMOS from the input to the bottom plate gated by the clock, so the plate is held up from the first edge. We also made Mstart larger than Mlift so that Mtop turns on at once and the gate follows the top plate, which keeps Mtop's Vds near vdd.
