# Hold noise above the stretch limit

The noise bench gives 200 uV at tt_27C_1v80, 122 uV at ss_m20C_1v62 and 363 uV at ff_85C_1v98 (estimate from
.noise, schematic), against the 200 uV stretch limit and the plan's 160 uV at 27 C. The sampled part is 65 to
87 uV, close to the plan's 89 uV. The hold part is the excess.

At tt the core sinks carry 56 % of the noise power, as expected from a sink gm of about 1.5 times the pair's. At
ff the four sink devices of the two aux_p amplifiers alone give about 100 uV each, 47 % of the total, while at tt
the aux amplifiers give 5 %. The aux_p output drives the NMOS cascode gate, and its noise reaches the output
through the folding node, whose capacitance grows with the 25 sink units, the wide input pair and the trim DAC.
Nothing has been changed for it yet. The next steps are to find the frequency band of the aux_p contribution at ff
and to lower the aux_p sink gm or band-limit its output, keeping the boost-loop margin above 60 degrees.
