Design review
=============

The plan was reviewed before any circuit was drawn. Each reviewer worked concrete cases through it at the
worst corner, with real loads, and reported only faults that could be shown. The plan was fixed after each
round, and no requirement was eased. The table keeps what was found, how it was fixed, and which bench or
run now covers it. A second round read the fixed plan against the specification, a third round read the
first whole channel and its results, and a fourth the change to a quieter OTA.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.62 V and -20 C the PMOS input pair needs 0.95 to 1.2 V of Vsg. With the input common mode at
       0.4 V the tail is left with about 50 mV and drops out of saturation, and the PMOS cascode gate and the
       aux_p tail run out of room as well.
     - high
     - The OTA inputs sit at vcmi, about 0.15 V. The input pair is near minimum length, aux_n drives the PMOS
       cascode gate from a plain NMOS sink, and aux_p uses near-minimum-length inputs.
     - ``cm_loop`` (its ``headroom_mv`` figure is the least Vds - Vdsat over the OTA's devices in hold, at
       the running output common mode), ``settle`` and ``loop`` at ss_m20C_1v62.
   * - 2
     - A transmission gate at vocm has both devices off between about 0.72 and 1.05 V at the slow cold corner.
       The flip switch then adds a pole near 25 MHz to the hold loop, the output reset leaves part of the last
       decision behind in calibration, and the CMFB refresh stalls.
     - high
     - Every switch near mid-supply (flip, reset, and the CMFB switches on the output and vocm side) is a
       bootstrapped NMOS with a constant gate drive.
     - ``sampler`` prints the Ron of each switch at 0.51, 0.81 and 1.11 V at every corner. ``loop``,
       ``settle`` and ``cal`` run at ss_m20C_1v62.
   * - 3
     - With a full-scale tone on during calibration and the input switches closed, about 11 uA peak per side
       flows through the bottom-plate switch and leaves about 1 mV on the OTA inputs, so the last decisions
       follow the tone.
     - medium
     - Calibration holds s1 open as well as s2.
     - ``typ`` keeps the 4.84 MHz tone on through calibration (row ``function_typ``). ``cal`` prints the code
       found.
   * - 4
     - The tracking lag of 50 ohm, the switch and Cs (0.14 ns at typical) is worth 1.8 to 2.5 mV rms against a
       sample-and-hold that samples at the clock edge, so every comparison with an ideal one fails. Mid-scale
       also steered 32 units against 31 and left 0.4 mV of trim in the record.
     - medium
     - The ideal sample-and-hold of every function row samples at a fitted instant, and the model takes the
       sampling instant measured at the corner. The half-step element is on in reset, so mid-scale is an exact
       zero of trim.
     - ``function``, ``function_typ`` and ``model_agreement``. ``sampler`` prints the sampling instant.
   * - 5
     - With a fixed unit current the trim step grows as gm falls at ff and 85 C, to about 0.93 mV, so rounding
       alone leaves 0.47 mV, and decision noise and the binary MSB transition reach the 0.6 mV limit.
     - medium
     - The step is 0.7 mV at typical. Integration lasts 5 cycles. The MSB transition error is held under
       0.15 step at 3 sigma, which took thermometer coding of the top five bits.
     - ``offset`` at the three corners with 8 seeds each. ``trim_step`` prints the step referred to the OTA
       input at every corner, and ``trim_dac`` the worst step error over 8 seeds.
   * - 6
     - The hold-noise budget assumed a noise factor of about 2. With the sinks at 245 uA and a Vdsat of
       0.12 V the factor is nearer 5.8, and the total reaches 185 to 215 uV.
     - medium
     - Sinks and output sources run at a Vdsat of 0.2 V with the pair at 1.6 mS, for a factor of 3.3.
     - ``noise`` (stretch) prints the share of each device group.
   * - 7
     - The bias current was 90 uA in one table and 110 uA in another.
     - low
     - One figure, 110 uA, carried into the power budget.
     - ``power``

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Settling and the hold-loop phase margin must hold on the extracted OTA core, but the plan judged them
       only on schematics in a configuration of kind models. Extra capacitance at the folding nodes and
       cascode gates of a drawn core can take several degrees off the margin while every row still passes.
       DRC and LVS were not gated at all.
     - high
     - The core is drawn by ``scripts/layout_ota_core.py``. Its own configuration, of kind analog, runs DRC
       (KLayout and Magic) and LVS (netgen) on it and holds its DC gain on the extracted netlist at every
       corner. In the models configuration of the channel the core carries its layout, so every bench that
       holds it, ``settle`` and ``loop`` among them, simulates the extracted core at every corner.
     - ``signoff/ota_core.toml`` (DRC, LVS, DC gain) and ``settle`` and ``hold_pm`` in
       ``signoff/kethold.toml``.
   * - 9
     - The vocm divider and the vcm port have no drive for switched loads. Every bootstrapped switch on vocm
       takes its gate charge from it each cycle, about 1 uA at 10 MHz for two. A simulation of the planned
       divider (two 10/0.15 diode-connected PMOS) at ss_m20C_1v62 gave 2.0 uA of divider current and a 12 mV
       sag under a 1 uA load, which is less than the case estimated but eats a quarter of the 50 mV headroom
       margin, and longer diodes make it much worse. No row checked the running output common mode.
     - medium
     - The divider is buffered by a two-stage unity-gain amplifier biased from ibias, which drives vocm and
       vcm.
     - ``cm_loop`` prints ``ocm_error_mv`` and ``vocm_error_mv``, the running output common mode and vocm
       against vdd/2 with the CMFB clocked, as rows of the project's configuration at every corner.

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At tt_27C_1v80 the output common mode, read late in each hold, wandered between 893 and 909 mV from
       cycle to cycle at the end of the start-up run while ctrl held within 1 mV, so the start-up row could
       not be met. Through the output sources 1 mV of ctrl is worth far more than 16 mV of output common
       mode, so a steady ctrl does not clear the CMFB.
     - medium
     - The CMFB is periodic. At the default reltol of 1e-3 the solver crossed the turn-off of the vocm-side
       refresh switch, where the switch's gate charge lands on the floating Cr, in one or two steps and left
       a different charge on Cr each cycle. The start-up bench now runs at reltol 1e-4, at which Cr holds the
       same charge every cycle and three solver settings agree within 0.2 mV.
     - ``startup`` at every corner.
   * - 11
     - The plan places each boost loop's crossover between the hold loop's crossover and the main OTA's
       folding-node pole, but no figure showed it. A boost amplifier that crosses below the hold loop leaves a
       slow doublet in the settling, and one above the folding-node pole loses its margin.
     - medium
     - ``loop`` opens each boost loop at a probe in the hold state of the channel and measures its crossover,
       and measures the folding-node pole with the boost taken away and the hold loop open. The least ratio
       of a crossover to the window's edges is a row.
     - ``boost_window`` (at least 1) at every corner.
   * - 12
     - The vocm buffer sat 21 to 22 mV off vdd/2 at every corner, the running output common mode was 11 mV
       low at ss_m20C_1v62, and the OTA headroom, 51 mV there, was measured with the outputs at an ideal
       vocm rather than where the clocked CMFB holds them.
     - medium
     - About 17 mV came from the refresh switches' average current into the buffer's 1/gm output resistance
       and about 4 mV from the Vds mismatch of its mirror. The buffer now has a second stage, with its own
       loop margin as a row, and the headroom is read in ``cm_loop`` in the hold state with the outputs servoed
       to the running common mode of the clocked transient, through replica probe devices so that it needs no
       device names inside the extracted core.
     - ``vocm_level``, ``output_cm``, ``ota_headroom`` and ``vocm_pm`` at every corner.
   * - 13
     - After the search the half-step element was off, so the levels that the channel could end on lay half a
       step off the grid that holds zero. A channel with no offset ended half a step off, 0.41 mV at
       ff_85C_1v98, which is most of the 0.6 mV budget before mismatch.
     - medium
     - The search runs with the element off, so its thresholds fall on half steps, and the element is on
       in reset and after done. Because the search keeps the highest code whose trial still reads low, the
       element must then move the trim the way a higher code does, so it now steers to foldp, and zero trim
       is code 31 with the element on.
     - The logic bench at zero offset and just either side of half a step, ``half_step`` in ``trim_dac``,
       and ``cal`` without mismatch at every corner.
   * - 14
     - A whole CI run took 45 minutes against the 30 that CI aims at, most of it the 27 calibration runs.
     - low
     - The calibration bench starts its search after 1.5 us instead of 2 us, once the output common mode has
       settled at the slow corner, and reads the offsets four cycles after done instead of two
       microseconds after it.
     - The wall time of the whole CI run, kept in ``doc/notes/ci-time.md``.
   * - 15
     - The crossings of the specification's ranges put 85 C with 1.62 V, which no sign-off corner does. There
       the OTA's gain over +-0.3 V per side falls to 74.5 dB (slow devices) and 75.5 dB (fast devices), and the
       cascode of the aux_p output stage leaves saturation at the slow one.
     - medium
     - The aux_p output cascode keeps vbpc + Vth - vout whatever its width, so the fix went into the levels.
       The cascode now takes its gate from a diode of its own, with a wider mirror and cascodes, and vfold and
       vsrc come from diodes that follow the cascodes (``doc/notes/ota-hot-low-supply.md``). The CI run of
       292f019 gave 80.2 dB and 65.7 mV there.
     - ``ota_gain_85C_1v62`` and ``ota_headroom_85C_1v62`` at ss_m20C_1v62 and ff_85C_1v98, and ``make
       crossings``.
   * - 16
     - With the extracted core the boost-loop margin falls to 59.6 degrees at ff_m20C_1v98 and 59.2 degrees at
       ss_m20C_1v62 with the passives low, both crossings that the sign-off corners leave out.
     - medium
     - The extracted folding nodes carry about 38 fF against the 4 fF that the schematic estimated. The aux_p
       compensation went from 10 to 15 fF and the aux_n from 50 to 60 fF, which gave 63.5 and 63.2 degrees at
       the two crossings with the boost window kept (``doc/notes/boost-margin-crossings.md``). The crossings
       rerun on the design of c990b16 gave 62.5 and 61.3 degrees there (``doc/crossings.md``).
     - ``boost_pm`` and ``boost_window`` at every corner, and ``make crossings`` (``doc/crossings.md``).

Fourth round: the quieter OTA
-----------------------------

This round covers the change that brought the noise estimate under the stretch row: a 440 uA core with a
1.5 pF capacitor across the outputs, aux_p at twice the current, Cs of 2.4 pF, bias levels from repeated
units and a sign-magnitude trim DAC (``doc/notes/noise-quieter-ota.md``, ``doc/notes/trim-sign-magnitude.md``).
Rows 17 to 19 are cases of the second round worked through the changed design, rows 20 to 23 were found by
reading the landed channel, rows 24 to 27 come from a reviewer who had no part in the change and read the
changed OTA against the specification and the plan, and row 28 was found in the operating points read while
row 25 was fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A full-scale sample sends the whole 440 uA tail into one folding node. If the trim puts its full
       one-sided current (62 uA at ff_85C_1v98) on the same node, a sink of less than 502 uA turns that
       side's cascode off and the output slews on the CMFB's time scale.
     - high
     - The sinks carry 520 uA per side, 18 uA over the tail and the full trim. One unit fewer than the 53
       of the first resize, because without the trim's standing current the folded branch ran 13 uA above
       the output sources and cost 1.5 dB of gain at 85 C and 1.62 V.
     - ``settle`` and ``settle_20ns`` at every corner, ``ota_headroom`` and the rows at 85 C and 1.62 V.
   * - 18
     - A sign-magnitude trim searched on its magnitude truncates toward zero, and a decode of exactly c - 32
       steps with the half-step element on top leaves every final level half a step off zero, so a channel
       without offset ends half a step off.
     - high
     - The search keeps its offset-binary code and the DAC decodes it. A code c trims by c - 31.5 steps
       during the search and c - 31 steps after done, monotonic across the sign change, with zero at code 31
       and the half-step element on. That is the earlier DAC's function, so the model keeps its formula.
     - ``trim_step_error`` over the codes 30 to 34 under mismatch, ``half_step``, ``trim_polarity``, and the
       logic bench's cases of both signs around zero (1242 cases, failures = 0).
   * - 19
     - Twice the Cs was listed as lowering every thermal term. In the flip-around hold Cs sits in series with
       the OTA input, so C_L hardly moves.
     - medium
     - Cs went from 1.2 to 2.4 pF for the sampled term alone, which the bottom-plate formula puts at 62 uV
       against 87 uV at 27 C. The hold noise fell through the capacitor across the outputs instead.
     - ``noise`` (stretch) at every corner, which prints the sampled and hold parts.
   * - 20
     - ota_gain_85C_1v62 passed by 0.2 dB, and the levels it depends on came from single small diodes and
       replicas whose Vth sigma is 7 to 27 mV, a shift common to both sides that calibration cannot remove.
       The gain bench servoed the outputs to vocm, while the clocked CMFB runs them 5 to 17 mV above it.
     - medium
     - The vfold replica is four units, the vbnc diode four units in series-parallel and the vbpc diodes four
       and four units. The gain is taken as the least over vocm, vocm + 10 mV and vocm + 20 mV. New rows hold
       both crossing rows over 4 fixed-seed mismatch samples. The headroom bench's DC solution now holds the
       outputs at the transient's differential level, which mismatch otherwise moved by up to 0.3 V.
     - ``ota_gain_85C_1v62_mismatch`` and ``ota_headroom_85C_1v62_mismatch``.
   * - 21
     - The boost window bounded aux_n's crossover by the folding-node pole, but aux_n holds the PMOS cascode
       source, whose pole was never measured.
     - low
     - ``loop`` measures the srcp pole with the boost taken away and the hold loop open and bounds aux_n's
       crossover by it. At tt_27C_1v80 the pole is at 1661 MHz against an aux_n crossover of 208 MHz (loop on
       3ba2e8a, extracted core).
     - ``boost_window`` at every corner.
   * - 22
     - boost_pm was taken only at zero differential output, while the core cascodes come near triode at the
       ends of the swing.
     - low
     - ``boost_loop`` takes each p-side loop at 0 and +-0.6 V differential and prints the least. The ends
       cost under 1 degree, and the least margin is 67.4 degrees at ff_85C_1v98 (boost_loop on 9972911,
       extracted core).
     - ``boost_pm`` at every corner.
   * - 23
     - The noise bench's sampler differed from the channel's (s1e width, one square Cs, no wire loads), and it
       read the sampled noise as kT / (Cs + Ca || Cb), where bottom-plate sampling freezes kT (Cs + Cb) / Cs^2
       per side, 87 against 75 uV at 27 C for 1.2 pF.
     - low
     - The bench holds the channel's devices and loads in both phases, measures Cs and Cb in the deck and
       computes the sampled part by the bottom-plate formula, which has its own test.
     - ``noise`` at every corner, ``tests/test_noise.py``.
   * - 24
     - Settling 20 ns into hold after the -0.6 to +0.6 V step read 0.6035 mV at ss_m20C_1v62 with the
       extracted core, against 0.6 mV. Linear settling takes about 1.84 ns, because the load per side grew
       about 3.5 times and gm about 1.9 times. The tail replica (8/0.18 with its gate on vss) no longer
       matches the 20/0.25 pair, so the tail runs at 399 uA instead of 440 uA at ss.
     - high
     - The CMFB's sensing and refresh capacitors had grown to 500 and 250 fF and loaded each output. They are
       back at 200 and 100 fF, and the error is 0.320 mV at ss on the extracted core (settle on cae2b29). The
       replica is not changed, because a tail at its full 440 uA at every corner would lift the power at tt
       over the 3 mW that the plan allows (2.99 mW now).
     - ``settle_20ns`` at every corner.
   * - 25
     - At 85 C and 1.62 V on slow devices the core NMOS cascode keeps about 6 mV of Vds - Vdsat at an output
       of 0.51 V. The vbnc diode's upper series units sit above vss, so their body effect raised vbnc by 31
       mV and vfold by 26 mV against a single 0.42/1 diode, and over 8 mismatch samples vfold spreads from
       0.297 to 0.375 V and the gain from 67 to 90 dB (schematic).
     - high
     - The vbnc diode is one 1.15/3.6 device, as wide as the vfold replica units (now 1.15/1), so vfold is 322
       and 302 mV on slow and fast devices at 85 C and 1.62 V instead of 350 and 299 mV. The ibias mirror is
       3/1.5 instead of 1/0.5 (at 4/2 it narrowed the spread of vfold over 8 samples of the bias cell from 64 to 42
       mV); the rest comes from the single tail replica unit, which is not changed. aux_p has L = 0.25 mirror
       cascodes (gain 120 to 180 on fast devices) and a 24 um pair. The gain over mismatch there is 84.1 dB
       on slow and 82.7 dB on fast devices (ota_gain, extracted core, CI run of b6d18c6).
     - ``ota_gain_85C_1v62_mismatch`` and ``ota_headroom_85C_1v62_mismatch``, and
       ``doc/notes/ota-crossing-mismatch.md``.
   * - 26
     - ``loop`` and ``boost_loop`` build the OTA from its parts and lacked the capacitor across the outputs,
       so the hold loop crossed at 211 MHz instead of 83 MHz and the boost window read 1.01 to 1.05. The noise
       bench held the CMFB capacitors of the cell before its change.
     - medium
     - Both loop benches carry the capacitor, and the CMFB is back at the capacitors that the noise bench
       holds. The boost window is 2.38 at tt_27C_1v80 (loop on 3ba2e8a, extracted core).
     - ``hold_pm``, ``boost_window`` and ``boost_pm`` at every corner, and ``noise``.
   * - 27
     - The sink's comment said that a full-scale step keeps the cascode on. With the whole tail and 58 uA of
       trim on one side the cascode keeps 25 to 29 uA on nominal devices but 0 to 45 uA over 8 mismatch
       samples at tt, because the sink-to-tail ratio spreads by about 3 %.
     - low
     - The comment now claims the spare current on nominal devices only. With 49 sinks per side and the full
       trim on one side the error 20 ns into hold was 0.085 mV at tt, so a cascode that runs dry for a few ns
       at the start of hold did no measurable harm there. Sizing the spare current to three sigma of the
       ratio was not done.
     - ``settle`` and ``settle_20ns`` at every corner.
   * - 28
     - Every current of the OTA is copied from ibias through one pair of 1/0.5 NMOS units and one 3/0.5 tail
       replica unit. In one of 8 samples of the bias cell the PMOS units carried 22 % less than nominal, and
       vfold, the tail and the sinks moved with them. Two feeds also carried more than their comments said:
       the vbpc feed 90 uA instead of 66 uA and the vocm buffer's output 112 uA instead of 100 uA, both
       through channel-length modulation at a larger Vds than the reference's.
     - medium
     - The ibias mirror is 3/1.5. The vbpc feed is 4.95 units into three and three diode units at the earlier
       density, and the buffer has nine output units, which pays for the 31 uA that the exact mirror added.
       The tail replica stays one unit, for the power; its spread is written down in the note.
     - ``power`` at tt_27C_1v80, ``ota_headroom_85C_1v62_mismatch``, ``vocm_pm`` and ``vocm_level``.
   * - 29
     - The datasheet gave the calibrated offset without its condition, left unsaid that en must start low, and
       its crossings page read as the present cells'.
     - low
     - Each is now stated there.
     - No bench, documents only.

What the reviewer worked through and found sound, from its own runs on a copy of the changed cells: headroom at
+-0.3 V per side (72.6 mV least at ss_m20C_1v62, 46 mV at ff with 85 C and 1.62 V in the tail replica, which was
in triode at ff and 1.98 V before the change too), the summing-node dip at the start of hold, power (2.92 mW on
the schematic at tt), SFDR and held error at tt, the boost windows with the capacitor in the loop, the CMFB with
the larger ctrl load, start-up of the bias with the series diodes (1.20 us at ss and 1.10 us at ff, schematic),
the calibration's integration gain worked by hand (about 300, so the comparator's 10 mV refers to about 0.03 mV),
and the noise row at ff on the schematic (195.1 uV). It did not check calibration with mismatch, the trim DAC,
start-up on the extracted core, the 20 MS/s rows other than settling, the record at ss and ff, noise at tt and
ss, or the layout. It read the cells before the sinks went from 53 to 52 and the CMFB capacitors back to 200
and 100 fF, so its figures are of that earlier state. The review ran after the core was first redrawn for the
new sizes, and the redraw for the wider PMOS cascodes and the 52 sinks came after it.
