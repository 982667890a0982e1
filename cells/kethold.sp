* kethold channel
.include ota.sp
.include bootstrap.sp
.include sampler.sp
.include cmfb.sp
.include bias.sp
.include trim_dac.sp
.include comparator.sp
.include clkgen.sp
.include dbuf.sp

.subckt kethold vdd vss inp inn outp outn vcm ibias clk trim5 trim4 trim3 trim2 trim1 trim0 half cal ores strobe cmp

* buffers from the logic
Xbt5 trim5 t5 t5b vdd vss dbuf
Xbt4 trim4 t4 t4b vdd vss dbuf
Xbt3 trim3 t3 t3b vdd vss dbuf
Xbt2 trim2 t2 t2b vdd vss dbuf
Xbt1 trim1 t1 t1b vdd vss dbuf
Xbt0 trim0 t0 t0b vdd vss dbuf
Xbhalf half hf hfb vdd vss dbuf
Xbcal cal cali calib vdd vss dbuf
Xbores ores oresi oresib vdd vss dbuf
Xbstrobe strobe stb stbb vdd vss dbuf

* phases
Xphases clk cali oresi s1 s1b s1e s1eb s2 s2b rst rstb cm1 cm1b cm2 cm2b vdd vss clkgen

* sampling path, each capacitor flips onto the output that closes the loop through its own OTA input
Xsamplep inp outp sump s1 s1b s1e s2 s2b vcmi vdd vss sampler
Xsamplen inn outn sumn s1 s1b s1e s2 s2b vcmi vdd vss sampler

* output reset
Xreset outp outn rst rstb vdd vss bootstrap

* amplifier and its common mode
Xota sump sumn outp outn ctrl foldp foldn vbp vbn vbpc vbnc vfold vsrc vdd vss ota
Xcmfb outp outn ctrl vcm vbctrl cm1 cm1b cm2 cm2b vdd vss cmfb
Xbias ibias itrim vcm vcmi vbctrl vbp vbn vbpc vbnc vfold vsrc vdd vss bias

* offset trim
Xtrim t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b hf hfb itrim foldp foldn vdd vss trim_dac

* comparator, buffered back to the logic
Xcompare outp outn stb decision vdd vss comparator
Xbcmp decision cmp cmpb vdd vss dbuf

* wire loads between blocks
Cwsump sump vss 4f $ about 20 um of met2 from the sampler to the OTA input
Cwsumn sumn vss 4f $ about 20 um of met2 from the sampler to the OTA input
Cwoutp outp vss 15f $ about 75 um of met2 to the sampler, reset, CMFB, comparator and pin
Cwoutn outn vss 15f $ about 75 um of met2 to the sampler, reset, CMFB, comparator and pin
Cwfoldp foldp vss 4f $ about 20 um of met1 from the trim DAC
Cwfoldn foldn vss 4f $ about 20 um of met1 from the trim DAC
Cwvcm vcm vss 10f $ about 50 um of met2 to the CMFB and the pin
Cwvcmi vcmi vss 8f $ about 40 um of met2 to both samplers
Cws1 s1 vss 10f $ about 50 um of met1 to the four switches it drives
Cws2 s2 vss 8f $ about 40 um of met1 to the flip switches
Cws1e s1e vss 6f $ about 30 um of met1 to the bottom-plate switches
Cwrst rst vss 4f $ about 20 um of met1
Cwcm1 cm1 vss 6f $ about 30 um of met1 to the CMFB
Cwcm2 cm2 vss 6f $ about 30 um of met1 to the CMFB
Cwdecision decision vss 2f $ about 10 um of met1

.ends kethold
