Design review
=============

The plan was reviewed before any circuit was drawn. Each reviewer worked concrete cases through it at the
worst corner, with real loads, and reported only faults that could be shown. The plan was fixed after each
round, and no requirement was eased. The table keeps what was found, how it was fixed, and which bench or
run now covers it. A second round read the fixed plan against the specification.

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
     - The drawn ota_core gets a configuration of kind analog, which requires DRC and LVS and simulates the
       extracted netlist, with ``settle`` and ``hold_pm`` run on it at every corner. The schematic rows stay
       in the models configuration. The core is not drawn yet, so the extracted rows are open items.
     - Listed in ``signoff/pending`` until the layout lands.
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
