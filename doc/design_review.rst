Design review of the gumleaf-mdll plan
======================================

The plan was read by reviewers who had no part in it, each working concrete cases through it by hand.
Twelve faults came out of the first review (R1 to R12) and six cases out of a second reading of the plan
(S1 to S6). The table keeps each failing case, how bad it is, what the design does about it and the run
that shows it. Runs named as ``make X`` are make targets; the loop, bands, presc and selcnt benches also
run in sign-off at every corner. Where a part is not built yet, the case stands on the pending list in
``signoff/pending`` and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The band search kept a bit at a count of 4N. A count exact to one reads a band 0.5% slow as
       fast enough, and with vctrl already at its fast end the loop can never catch up.
     - blocks lock
     - A bit is kept only at a count of 4N + 1 or more, and the fine range covers one top step, two
       counts and 20% of a step.
     - Logic bench and model cold start: not built yet (pending). The fine range is printed by
       ``make bands``.
   * - R2
     - A select signal clocked by the ring can only fall on a ring edge, so the injected half-cycle is
       stretched by the counter's clock-to-q, about 25 ps a reference cycle (spur near -20 dBc).
     - breaks spur and static phase error
     - sel is released by the injected edge itself, taken from mux_p, about a quarter period after it,
       and sel and selb overlap high at both transitions.
     - ``make inject`` (injmux, selcnt and the delay line closed into the ring, N = 14 and 18):
       first half-period after injection against a free-running one, and the narrowest pulse on mux_p.
   * - R3
     - The even-stage ring can hold a common-mode state from power-up, with every node pair equal, and
       then never oscillates.
     - blocks lock from power-up
     - sel is held high during reset, so ref and refb drive the two sides apart. The keepers are sized
       to pull the sides apart on their own as well.
     - ``make powerup`` (injmux and delay line from a supply ramp with no initial condition, sel low):
       it oscillated differentially at tt, ss and ff. The logic case with a stopped ring is not built yet
       (pending).
   * - R4
     - After five failed trials the search ends on band 0 without counting it.
     - breaks cold start
     - A sixth count confirms the final code, and a slow result raises cal_fail.
     - Logic bench: not built yet (pending).
   * - R5
     - A delay line fed from the beta multiplier moves its bands with the bias resistor, and the
       passives-against-transistors crossing drops the top band to about 3.8 GHz.
     - breaks band coverage
     - The stage's main inverters run from the rails, and vctrl starves only a parallel branch.
     - ``make bands`` at tt, ss and ff. The crossings are run outside CI before the corners close (not
       yet run).
   * - R6
     - refb one inverter behind ref lands the injected edge about 4 ps early, and a D flip-flop as
       early/late detector decides at its own setup point.
     - breaks static phase error and spur
     - ref and refb come through matched paths with equal loads, and early comes from a symmetric
       arbiter.
     - ``make skew`` prints the ref/refb skew with the real mux and PFD loads at the three corners
       (0.33, 0.22 and 0.26 ps at tt, ss and ff, run before the PFD existed, with a stand-in load);
       ``make pump`` prints the arbiter's offset (+0.86, -1.02 and +0.86 ps: ss misses 1 ps).
   * - R7
     - A plain MOS capacitor on vctrl crosses threshold inside the fine range at ss, so C_int and the
       loop gain move by 1.5 to 3 times.
     - breaks bandwidth and peaking
     - C_int is built from NMOS and PMOS capacitors whose sum stays flat over the vctrl span.
     - ``make lf`` sweeps vctrl at tt, ss and ff, and prints C_int's extremes and the leakage on vctrl
       (499 to 517 fF and 7.3 nA at tt, 375 to 392 fF and 12.9 nA at ss, 723 to 754 fF at ff). C_int is
       flat over vctrl but moves with the corner, which the model's gain sweep must still take.
   * - R8
     - inj_en raised just after ref rises lets the first sel cut a runt on mux_p in about half the starts.
     - risks a count upset
     - inj_en changes only while ref is low, and sel rises on the ring's falling edge.
     - Logic and model runs from free-running into injection: not built yet (pending).
   * - R9
     - With I_cp from a beta multiplier, the loop gain leaves its window at ss and ff.
     - breaks bandwidth and peaking
     - Aim at g = 0.16 with the gain budgeted as a whole; a 2-bit pump current select if the corners
       cannot hold the window.
     - Model sweep over the passives, the fine range and N: not built yet (pending).
   * - R10
     - Single charge-pump devices at 15 mV of mismatch give an offset near the edge of the trim range,
       and a single-device bleed bit can miss codes.
     - blocks lock on mismatched seeds
     - Pump sources and bleed units are repeated unit devices, and the reset pulse is short.
     - offset_mm: not built yet (pending).
   * - R11
     - A ring fed from a fixed bias lets bias-line noise in at about fifty times vctrl's gain.
     - breaks jitter
     - The stage's main current comes from the rails (as R5), and only the filtered vctrl share tunes it.
     - Noise bench: not built yet (pending).
   * - R12
     - About 585 devices and 246 ns of settling put the loop run over the CI time aim.
     - breaks the CI time aim
     - A lean select counter, CPU seconds printed by every bench, and the three loop runs side by side.
     - Every bench prints cpu_s. The whole core is about 700 devices, and one loop run took about 2000 s
       of CPU at tt and ss in sign-off, with the three corners side by side. The select counter has 120
       devices.
   * - S1
     - The fine range leaves no room for drift after lock. The search can leave the ring 7.3% fast, and
       a supply step from 0.70 to 0.68 V then slows the ring by about 3%, rails vctrl and restarts the
       band search under the SoC's clock.
     - loses lock in operation
     - Still open. The fine range must be sized for search error plus supply and temperature drift in
       both directions, with the loop gain derived again. The delay line's fine range is now 9 to 14%
       at tt over 0.25 to 0.45 V, wider than planned.
     - A model run that locks at one supply and temperature extreme and ramps to the other: not built
       yet (pending).
   * - S2
     - The band search runs the ring faster than the prescaler and the select counter are checked to
       work, so a dropped count reads as a slow ring and the search ends in cal_fail.
     - blocks lock at ss, N = 18
     - presc and selcnt are designed for the ring's highest frequency at the same corner (the top band at
       the fast end), not only for 4.6 GHz.
     - ``make bands`` prints the ring's top frequency at each corner; the presc and selcnt benches
       print their fmax at the same corner. The comparison is in the README's results table.
   * - S3
     - A bleed unit of about 10 nA sits deep in weak inversion, so 15 mV of mismatch opens a gap of about
       5 LSB at the carry from 7 to 8 units.
     - breaks static phase error
     - The bleed DAC is built from repeated multi-device units. The offset_mm bench must sweep every code
       and add half the widest step to the reported static error.
     - offset_mm: not built yet (pending, with that rule).
   * - S4
     - Trim tracking reaches its end code before loss of lock is declared, so a recoverable fault raises
       cal_fail and stops the part.
     - stops the clock
     - Only the start-up trim may raise cal_fail; while tracking, the trim holds at its end and the
       loss-of-lock count restarts the sequence.
     - Logic bench case starting near the end code: not built yet (pending, with that rule).
   * - S5
     - A ring stopped in its common-mode latch can only be freed by selcnt's reset, and no logic output
       drives it, so restarts loop for ever.
     - stops the clock
     - The core's rstb input (selcnt and prescaler reset) is driven by the logic, which must assert it
       for a few reference cycles at every start and restart and raise cal_fail after a fixed number of
       failed restarts. The keepers now also pull the ring out of the latch at power-up (R3).
     - Logic bench case with a stopped ring: not built yet (pending, with that rule).
   * - S6
     - The filtered bias needs about 1 us to settle vpreset, which nothing allows for, and no logic port
       drives its enable.
     - breaks cold start
     - The core's enb input is driven by the logic. The search must wait for vpreset to settle, with the
       bias filters bypassed while preset is asserted, and the model's lock time must include that wait.
     - vpreset settled to 1% in 1.19 us at tt and 1.49 us at ss in scratch runs of the bias; the bench for
       it stops numerically and is not kept. The logic and model parts are not built (pending).
