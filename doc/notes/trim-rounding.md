# Trim that ended half a step off

In the first channel the half-step element of the trim DAC was on in reset and during the search and off after
done. The search then decided on levels that include zero, and the channel ended on levels half a step off that
grid. A channel with no offset sat exactly on a decision threshold and ended half a step away: the cal bench at
ff_85C_1v98 without mismatch went from 0.0003 mV of channel offset before trim to 0.41 mV after (code 32, OTA
offset 0.377 mV), most of the 0.6 mV budget before any mismatch.

The fix runs the search with the element off and turns it on after done, so the final levels hold zero and each
threshold falls half a step between two of them. Which way the element must move the trim follows from the
search. The search keeps the highest code whose trial still reads cmp = 0, so the residual at the kept code lies
between minus one step and zero. With the element on foldn, where it was, the final level would lie one more half
step below, and the residual would land between -1.5 and -0.5 steps, a whole step off. The element therefore now
steers its unit to foldp, the side that a higher code raises, and the residual lies within half a step. In reset
the code is 31 with the element on, which is an exact zero of trim (32 units to each folding node).

Checks of the change:

- The logic bench models the element and checks the residual after done at zero offset and at 0.49 and 0.51
  steps of either sign (codes 31, 31, 30, 31 and 32, residuals within 0.49 steps).
- The trim_dac bench prints half_step, the element's move against a code step, +0.50 at tt_27C_1v80
  (schematic), held by the project's row half_step.
- The cal bench without mismatch at ss_m20C_1v62 (schematic, a `signoff sim` run of the bench) ended on code 31
  with 0.00013 mV of channel offset and 0.00017 mV of OTA offset.

The sign-magnitude DAC that followed keeps these final levels, with its half unit on foldn during the search and
dumped after done (Trim DAC in sign-magnitude).
