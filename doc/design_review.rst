Design review of the gumleaf-mdll plan
======================================

The plan was read by reviewers who had no part in it, each working concrete cases through it by hand.
Twelve faults came out of the first review (R1 to R12), six cases out of a second reading of the plan
(S1 to S6), twelve more out of a review of the first closed loop (R13 to R24), and ten out of a
review of the calibrating loop (R25 to R34), and six more out of a review before the corners (R35 to
R40; R35 to R37, on the trim under mismatch, are not taken up yet and stand in the pending list). A review of
the late ring's window found R41 to R46; R45 and R46, on the mirrors under mismatch, are in the table, and
R41 to R44, on the handover over the whole reference cycle and the window's timing, are not taken up yet. R47, on
the release of preset in the logic's own start order, was found on the transistor core after that. The table keeps each
failing case, how bad it is, what the design does about it and the run that shows it. Runs named as
``make X`` are make targets; the loop, bands, presc, selcnt, model, monitor, reset and logic benches also
run in sign-off. Where a part is not built yet, the case stands on the pending list in ``signoff/pending``
and the table says so. Unless a row says otherwise, figures of the logic and model benches come from the
behavioural model, and all others from the schematic.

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
     - Logic bench: case near_slow runs the model at a frequency scale (0.986) where a band is just
       fast enough, and the search must keep it (band 15 at N = 16). The planted fault band_search (a
       bit kept at 4N - 1) fails that case and both cold starts at N = 14 and 18.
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
       it oscillated differentially at tt, ss and ff. Logic bench case held_ring: a ring held still
       until rstb recovers by a restart and locks at 1.874 us.
   * - R4
     - After five failed trials the search ends on band 0 without counting it.
     - breaks cold start
     - When every trial was slow, a sixth count confirms band 0, and a slow result raises cal_fail.
     - Logic bench case no_band (model ring at 0.587 of its speed): cal_fail at cycle 337, and
       nothing moves after it.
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
       (0.33, 0.22 and 0.26 ps at tt, ss and ff, run before the PFD existed, with a stand-in load).
       The arbiter was mended (R13 row): ``make pump`` prints its offset, and the model bench's
       detector sweep places it within ±0.25 ps at tt, ss and ff.
   * - R7
     - A plain MOS capacitor on vctrl crosses threshold inside the fine range at ss, so C_int and the
       loop gain move by 1.5 to 3 times.
     - breaks bandwidth and peaking
     - C_int is now an ideal capacitor of the same kind as the pump reference's C_sc (R14), so it does
       not move with vctrl, and I_cp/C_int does not move with the passives.
     - The model bench measures C_int from the filter at each corner: 1660, 1992 and 1328 fF at tt,
       ss and ff (1.66 pF times cpass). ``make lf`` prints the leakage on vctrl.
   * - R8
     - inj_en raised just after ref rises lets the first sel cut a runt on mux_p in about half the starts.
     - risks a count upset
     - inj_en changes only while ref is low, and sel rises on the ring's falling edge.
     - Logic bench: every case checks that inj_en never changes while clk_ref is high.
   * - R9
     - With I_cp from a beta multiplier, the loop gain leaves its window at ss and ff.
     - breaks bandwidth and peaking
     - Aim at g = 0.16 with the gain budgeted as a whole; a 2-bit pump current select if the corners
       cannot hold the window.
     - Model bench at tt, ss and ff, N = 14, 16 and 18 (sign-off run on 0e119ee): g from 0.130 to
       0.225, bandwidth 5.53 to 10.15 MHz and peaking at most 0.79 dB (R14, R20). The passives-against-transistors crossings
       are not run yet (pending).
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
     - Every bench prints cpu_s. The whole core is now 848 devices, and the loop bench took 1364.6
       CPU-s at tt run alone (R24 row). The select counter has 120 devices.
   * - S1
     - The fine range leaves no room for drift after lock. The search can leave the ring 7.3% fast, and
       a supply step from 0.70 to 0.68 V then slows the ring by about 3%, rails vctrl and restarts the
       band search under the SoC's clock.
     - loses lock in operation
     - The fine branch was doubled and vpreset moved into the fine range, so the worst band's fine range
       holds the search's worst error, 20% of a step and twice the drift held after lock (±2% of supply
       and ±40 °C). The sizing is in the R23 row.
     - ``make drift`` at tt, ss and ff (N = 16, the kept band at vpreset) prints the drift gains and
       the margins left on both sides. The model run that ramps supply and temperature after lock is
       not built yet (pending).
   * - S2
     - The band search runs the ring faster than the prescaler and the select counter are checked to
       work, so a dropped count reads as a slow ring and the search ends in cal_fail.
     - blocks lock at ss, N = 18
     - presc and selcnt are designed for the ring's highest frequency at the same corner (the top band at
       the fast end), not only for 4.6 GHz.
     - The presc bench finds, on the ring at its corner, the fastest frequency the band search visits,
       and the selcnt bench the fastest at which injection can start (the fast end of the band kept for
       N = 18, at vpreset). Each sweeps to 5% past it and prints it beside ``fmax_ghz``, in sign-off at
       every corner (README results table).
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
     - Logic bench case trim_end: a detector offset puts the start-up trim at -14, and a reference step
       then drives the tracking trim to its end (-16). Lock is lost, the sequence restarts and relocks,
       and cal_fail stays low.
   * - S5
     - A ring stopped in its common-mode latch can only be freed by selcnt's reset, and no logic output
       drives it, so restarts loop for ever.
     - stops the clock
     - The core's rstb input (selcnt and prescaler reset) is driven by the logic, which must assert it
       for a few reference cycles at every start and restart and raise cal_fail after a fixed number of
       failed restarts. The keepers now also pull the ring out of the latch at power-up (R3).
     - Logic bench cases held_ring (recovers by a restart) and dead_ring (cal_fail after four
       restarts, at cycle 327). Every case checks the width of each rstb pulse.
   * - S6
     - The filtered bias needs about 1 us to settle vpreset, which nothing allows for, and no logic port
       drives its enable.
     - breaks cold start
     - The core's enb input is driven by the logic, and the search waits for the bias. While preset is
       high, vpreset comes from a divider of a tenth of the resistance and the reference's OTA runs as a
       diode, so both settle within the wait.
     - The model bench fits the bias's settling from a transistor run of the bias from enable: ibias
       reaches 1 - 1/e in 97, 113 and 85 ns and vpreset in 9.4, 17.2 and 5.8 ns at tt, ss and ff. The
       logic waits bias_settle (24 reference cycles) after enb falls, and the logic bench checks that enb
       falls before rstb rises. The model's cold start includes the wait: 1.630 to 1.634 us at every
       corner and N.
   * - R13
     - The detector's zero is not the output's: at tt, N = 16, trim -16 left 3.9 ps of static phase
       error because the mux's and the PFD's input gates cross the ring's slow edge at different points.
     - breaks spe and spur
     - One shared squaring gate per side (circuits/sq.sp) feeds the mux, the PFD and the select counter,
       and the arbiter was mended. The squaring gates' NMOS have 5 fins, so the n side's injection edge
       (fb_n falling) is sharp and early enough that both sides of the mux inject on the ring's rhythm
       at tt (doc/failures.md). The loop bench presets trim -7, where a search on early settles in the
       trim sweep at tt, and prints ``spe_signed_ps``.
     - ``make trim CORNER=tt`` over codes -9 to -4 with the 5-fin squaring gates: early flips at -6.5
       and the output's zero is at -6.89, 0.39 codes apart (met); spe_signed -0.053 ps at trim -7 in
       the sweep. Loop bench at trim -7 in the sign-off run on 0e119ee: spe_signed 0.000, +1.082 and
       +1.710 ps at tt, ss and ff (met). ss and ff are not yet checked with a sweep (offset bench
       pending), and held-vctrl runs there show the two sides of the mux about 2 to 3 ps apart.
   * - R14
     - κ above plan and I_cp/C_int moving by about 2 across corners put g over the 0.22 that 1 dB of
       peaking allows.
     - breaks peaking, risks bandwidth
     - I_cp comes from a switched-capacitor reference clocked by clk_ref (C_sc 101 fF at half of vdd),
       and C_int is an ideal 1.66 pF capacitor of the same kind, both scaled by cpass.
     - Model bench, block measurements: I_cp (up) 66.0, 62.0 and 59.2 uA and C_int 1660, 1992 and
       1328 fF at tt, ss and ff, so I_cp/C_int is 39.7, 31.1 and 44.6 V/us. ``make pump`` prints
       ``icp_ua``, ``icp_over_cint`` and ``trim_lsb_ps``. Model loop (sign-off run on 0e119ee): g 0.130 to
       0.225, bandwidth 5.53 to 10.15 MHz and peaking at most 0.79 dB over N = 14, 16 and 18 at every
       corner.
   * - R15
     - vpreset sat at 0.857 vdd, above the fine range, so the search judged bands at a vctrl the loop
       never uses.
     - breaks cold start
     - vpreset is 0.53 of vdd, inside the fine range and placed for the search error below it and the
       drift on both sides (R23).
     - Model bench: vpreset 0.368, 0.351 and 0.387 V at tt, ss and ff; cold start 1.630 to 1.634 us
       (at most 2 us) at N = 14, 16 and 18 at every corner.
   * - R16
     - The bleed at trim -16 (about 120 nA) drew a 1 mV sawtooth on vctrl each reference cycle.
     - degrades spur
     - With the shared squaring gates the trim sits near -7 (about 53 nA of bleed).
     - Loop bench in the sign-off run on 0e119ee: spur -65.8, -49.9 and -43.4 dBc at tt, ss and ff.
   * - R17
     - The first half-period after injection is about 1 ps longer than a free-running one, which the
       trim cannot see.
     - eats a third of the spe budget
     - The stretch came mostly from the n side of the mux injecting early against the p side. With the
       5-fin squaring gates (R13 row) both sides inject alike at tt.
     - ``make inject CORNER=tt`` with the 5-fin squaring gates: first half-period 0.23 ps longer than a
       free one at N = 14 and 0.59 ps shorter at N = 18 (1.40 ps longer before), narrowest pulse on
       mux_p 103.0 ps.
   * - R18
     - The full set of benches risks CI's 120-minute limit on a 2-core machine.
     - risks the CI limit
     - Every bench prints ``cpu_s``, and their sum is recorded in the README.
     - Sign-off run on 0e119ee: 132.5 CPU-minutes for the benches and the faults together (R24 row).
   * - R19
     - selcnt_fmax stood pending because its sweep was too long, and the presc bench took about 700 s.
     - leaves a binding row unmeasured
     - Both sweep a few frequencies up to 5% past the fastest frequency that the search (presc) or the
       injection start (selcnt) reaches at the corner, on short uic ring decks.
     - presc and selcnt in sign-off at every corner (README results table, with their CPU).
   * - R20
     - κ's spread over the bands (0.44 to 0.65 /V at tt) and ±5% supply took almost all of the
       loop-gain window.
     - breaks bandwidth or peaking
     - κ is flattened across the bands by extra fine-branch devices switched by the clear upper band
       bits (1.26 to 1 over all bands at tt). We chose this over the 2-bit pump current select because
       it needs only static devices on the band code and no gain calibration in the start-up sequence.
       The spread left (about 1.55 to 1 over all bands and corners) fits the window.
     - ``make bands`` prints κ over all bands; model bandwidth and peaking at every corner and N (R14
       row).
   * - R21
     - Replicas of the mux's gates in front of the detector would carry their own mismatch, about 1.1 ps
       one sigma.
     - breaks spe on mismatch seeds
     - No replicas: one shared squaring gate per side, so the slow edge is crossed once.
     - ``make trim`` at tt (R13 row). offset_mm over five seeds is not built yet (pending).
   * - R22
     - Halving I_cp would double the weight of every DC current on vctrl, and a tracking trim stepping
       on every sign never rests.
     - breaks the trim LSB and spe
     - I_cp stays near 65 uA (57 uA at tt since the R25 change) and C_int is 1.66 pF. Tracking steps only when at least 48 of 64 decisions
       agree (rtl/mdll_trim.sv).
     - Model bench: trim LSB (bleed LSB over I_cp times the reference period) 0.46, 0.55 and 0.43 ps at
       tt, ss and ff. Logic bench case trim_end (S4 row) runs the tracking trim to its end.
   * - R23
     - A 9% fine range left no room for drift after lock.
     - loses lock in operation
     - The design holds ±2% of supply and ±40 °C after lock. The fine branch was doubled, and the worst
       band's fine range is sized for the search's worst error, 20% of a step and twice that drift.
       The 32-cycle counts suffice, so the last bit and the confirm are not counted over 64 cycles.
     - ``make drift`` with the 5-fin squaring gates (N = 16, kept band 16, 7 and 23 at tt, ss and ff):
       drift +0.067, +0.110 and +0.020 %/mV and -0.119, -0.065 and -0.153 %/°C, so the drift held is
       5.67, 4.05 and 6.41%. Margins left below vpreset +4.90, +1.36 and +7.54%, above it +2.88, +3.47
       and +1.22%. In the sign-off run on 0e119ee the bands bench's tightest band is band 0 at ss,
       which leaves 10.26% of its fine range after the search error, 20% of a step and the count error,
       against the 8.1% that twice its drift needs. The model run that ramps the drift after lock is
       not built yet (pending drift_range).
   * - R24
     - At g = 0.16 the quarter-period start needs about 27 compares to settle and 16 more to be judged.
     - breaks the CI budget
     - The quarter-period start stays, since start_error is a row. The lock run is 40 reference cycles
       at a 2 ps step: 23 compares to settle and 16 judged.
     - Sign-off run on 0e119ee: the loop bench took 1444.7, 1424.4 and 1453.9 CPU-s at tt, ss and ff
       (under 25 CPU-minutes a corner), and 1364.6 CPU-s at tt run alone; the largest judged error is
       1.023, 5.648 and 0.781 ps. The benches and faults came to 132.5 CPU-minutes (within 160). Two
       later sign-off runs read 1424.2 to 1464.9 (3f75947) and 1561.5 to 1612.0 CPU-s a corner
       (e6cc166, over 25 CPU-minutes at tt and ff; 144.7 CPU-minutes in all), so the bench stands at
       the edge of its budget (pending ci_budget then; met since, R33 row). The attempts that were not
       kept are in doc/failures.md.
   * - R25
     - The loop gain at the search's lock point was 0.13 to 0.145 at ss and 0.22 at ff. The pump's
       mirror gave 6.74 times its reference at ss against 8.03 at ff, and the switched-capacitor
       reference 0.915 of C_sc · vdd/2 · f_ref at ss against 0.993 at ff.
     - thin margins on bandwidth and peaking
     - Each reference unit of the pump runs behind an eighth-size replica of its steering switch, whose
       far end an OTA holds, so the units see their reference's drain voltage at any corner. The C_sc
       pass pair (10 fins each) and dump device (4 fins) settle C_sc within its phase at ss. C_sc is
       81 fF, so I_cp is 57 µA at tt, which keeps g near 0.2 at the fine branch's higher κ (R26).
     - ``make pump`` on 2550452 (schematic): icp_over_cint 34.31, 32.26 and 36.65 V/µs at tt, ss and ff
       (ss -6.0%, ff +6.8% of tt, within the ±8% aim), I_cp 56.95, 64.26 and 48.68 µA, reference
       ratio 1.006, 0.997 and 1.015, mirror ratio 7.87 to 8.18 over vctrl 0.25 to 0.45 V at every
       corner. Bandwidth and peaking at N = 14 to 18 at three points each: model bench in sign-off (README).
       ``make loop CORNER=ss N=18`` on d63e104 (schematic, band 0 from the search, trim -7, before the
       per-corner presets): lock error 3.465 ps (aim 8), τ 4.988 compares on transistors against
       4.927 on the model (1.2%, aim 20%), loop gain 0.182, settling_left_ps 0.153.
   * - R26
     - The fine branch's series switch, not its control device, set the current near the top of the
       fine range, so κ fell there (kappa_spread 2.91 at ss, 1.68 at tt).
     - breaks bandwidth where drift leaves vctrl
     - A 24-fin, 20 nm switch and rvt chained band extras with three times the fins. The 1.3 aim is not
       met, and the plan's 2-bit pump current select was not built: at the lock point κ now agrees
       within 1.13 to 1 across corners (1.43 to 1.61 /V), and what is left is the shape of the curve
       along vctrl (0.88 /V in the top segment at ss against 1.54 /V below it), which a gain set once
       at start-up cannot follow as vctrl drifts.
     - ``make kappa`` on a266229 (schematic): kappa_spread 1.41, 1.74 and 1.39 at tt, ss and ff over the
       kept bands for N = 14 to 18. The model bench prints kappa_spread at every corner in sign-off.
   * - R27
     - spe and spur at ss and ff were read at tt's trim code and, at ss, on the settling tail.
     - spe and spur signed off on a transient
     - The loop bench fits e_k = c + A·r^k to its injection errors, prints ``settling_left_ps`` over the
       read compares and fails above 0.3 ps. It presets the code where early flips at its corner in
       ``make trim`` (how the logic's search settles). The zero still parts from the flip at ss and ff
       (R31).
     - ``make trim`` on c03d0b0 (schematic, near lock, 20 compares to settle and 6 read): at tt (codes -15,
       -13, -12, -11) early flips between -13 and -12 and the output's zero is at -13.93, so spe is
       +0.444 ps at -13, where the logic settles. At ss (-12 to -9) the flip is between -12 and -11 and
       the zero at -9.48, spe -1.170 ps at -12. At ff (-12, -9, -8, -7) the flip is between -9 and -8,
       spe +1.498 ps at -9, and the zero lies below -12 (+0.355 ps there), so that sweep ended without a
       zero crossing. The 1 ps aim is met at tt only. The loop bench presets -13, -12 and -9 and prints
       ``settling_left_ps`` in sign-off (README). After the pump's steering fix (acbcfde, R45) the
       sweeps put the flip between 5 and 6 at tt, -1 and 0 at ss and 5 and 6 at ff, so the presets are
       now 5, -1 and 5, with spe +0.704, -0.662 and +2.005 ps there in the sweeps; the zero lies at
       2.01 at tt and 0.82 at ss and is not crossed at ff (README).
   * - R28
     - The model did not follow a slow start (``model_error_pct`` 96.8 from -0.25 UI). It released sel a
       fixed 40 ps after the injected edge, before a slow ring's would-be edge, so its sel-gated PFD
       missed the compare and its mux made a runt. Its tuning table ran on straight past 0.45 V.
     - breaks the model's use for lock_n
     - The model's select latch follows selcnt: sel is set from the count edge and released by a high
       mux once the would-be edge has come, and the PFD is gated by the one-edge gate as in the core.
       The tuning curves bend flat beyond their points (fitted to ring runs of band 18 at tt from 0 to
       0.7 V, within 0.6%). The preset resistance is fitted from the filter's own settling (7.106 kΩ at
       tt, against the fixed 20 kΩ before). The band pick asks for 1.01 of the higher of the target and
       the start frequency, and the bench sizes its run from the start error's magnitude.
     - ``make loop CORNER=tt N=15 LOOP_START_UI=-0.25 LOOP_COMPARES=44`` on 28af364 (old model):
       τ 4.331 compares on transistors, 0.217 on the model, 94.99%. With the new model (b9f51cf,
       schematic and model, N = 16, band 14, trim -13): ``make loop CORNER=tt LOOP_START_UI=-0.25
       LOOP_COMPARES=32`` gives τ 4.226 against 4.712, ``model_error_pct`` 11.49 (limit 20), lock error
       0.650 ps, spe +0.341 ps; ``make loop CORNER=tt`` from +0.25 UI gives 4.155 against 4.218, 1.52%.
       On 18e230f, where the bench sizes its run from the start error's magnitude, ``make loop
       CORNER=tt LOOP_START_UI=-0.25`` chose 32 compares itself and gave the same: start error 0.2263
       UI, τ 4.226 against 4.712, ``model_error_pct`` 11.49, lock error 0.650 ps, spe +0.341 ps
       (schematic and model, 1335.0 CPU-s).
       Starts of about 0.3 UI slow or more leave the injected edge only a narrow low pulse on mux_p,
       which the line swallows on transistors (45 ps died, 55.7 ps passed, band 18) as in the model.
   * - R29
     - cp_en and preset changed on the rising edge of clk_ref, within a clock-to-q of the compare.
     - one-period pump pulse at enable
     - cp_en and preset now change on the falling edge of clk_ref, as inj_en does, half a period from
       any compare. The logic bench checks in every case that inj_en, preset and cp_en change only
       with clk_ref low.
     - ``make enable CORNER=tt`` (whole core on transistors, schematic, N = 16, band 14, trim -13,
       started at the lock point with the ring 5.08 ps early, 5 reference cycles a run, 590.7 CPU-s):
       cp_en released 19.91 ps before the compare's reference edge at the PFD gives up 21.37 ps, dn
       29.11 ps and a vctrl step of +0.007 mV; released at the edge (+0.05 ps) or 20.07 ps after it,
       both flops miss and that compare is skipped (up 0, dn 0, -0.025 mV). ``ENABLE_OFFSETS="lead12
       -12e-12 lead10 -10e-12 lead8 -8e-12" make enable CORNER=tt`` shows the hazard: at -11.93 ps the
       compare is normal (21.69 / 24.57 ps, +0.175 mV), but at -9.95 and -7.91 ps up holds 3650 ps with
       dn 0, vctrl steps +124.8 mV, and the next compare holds up 3188 ps for +117.9 mV more. Offsets
       between -8 and 0 ps and the other corners were not run.
   * - R30
     - lock asserted on a timer, so the cold-start figure was the sequencer's fixed length.
     - cold_start measured by construction
     - The trim's successive approximation ends in a walk. Its first step repeats the last decision
       from the other side after 24 settling cycles, and further steps of 16 follow until two decisions
       in a row at adjacent codes disagree. lock asserts only once that flip is seen and a 32-cycle
       count of the output, run during the trim's last bit, reads 4N within one. The model bench reads
       the cold start where lock is high and the model's injection error is inside the lock row's
       10 ps, at N = 14 to 18.
     - Model bench in sign-off (README): ``lock_time_n14_us`` to ``lock_time_n18_us`` and the error at
       the flag; in the sign-off run on 18e230f, 1.670 to 1.774 us at tt, 1.674 to 1.950 us at ss and
       1.670 to 1.678 us at ff, each one reference edge after lock rose (model with mdll_ctrl). Logic
       bench case slow_loop (pump and bleed at half, so half tt's loop gain, and the trim started 8
       cycles after preset falls): the approximation ended at -1, the walk judged 0 and
       1 and locked at 0, where cold_n16 locked, with the injection error inside 10 ps; a lock 16 cycles
       after the approximation, as before, would have come at -1 and fails the case's trim_at_flip
       check. ``tclsh tests/run.tcl`` runs the trim alone in Icarus against a stand-in detector at every
       flip code.
   * - R31
     - mux_p and fb_p carried the select counter's mux and clock input loads with no copy on the n side.
     - spe at ss and ff
     - mux_n carries a 3+2 fin copy of the counter's mux input, and fb_n copies of the PFD's input
       inverters, the counter clock's fan-out and the latch's clocked PMOS (11 devices). The squaring
       gates stay at 4+5 fins. A 2-fin cross-coupled pair on fb_p and fb_n brought the zero's corner
       spread to 0.17 to 0.54 ps but slowed the ring by 2.5%, and band 0 at ss then missed the N = 18
       threshold, so it was taken out (doc/failures.md).
     - Balance runs of the ring with its mux, counter, PFD and reference buffer (not kept): mux_n within
       0.05 ps (rising) and 0.36 ps (falling) of mux_p at tt, ss and ff. ``make inject`` on c03d0b0: first_half_stretch_ps -2.876 at ss and +0.872 at ff, min_pulse_ps 101.59 and
       105.46. The zero's spread over the corners is in the R27 row.
   * - R32
     - n_code was not range-checked.
     - bad register input runs a wrong clock
     - A CONTROL write with N outside 14 to 18 is refused whole: no field changes, start is not taken,
       and STATUS bit 7 (n_refused) is set until the next CONTROL write that is taken.
     - Logic bench case registers: after lock it writes N = 12 and 19 with start set, reads CONTROL
       back as before, reads n_refused set, and sees no change of n_code, rstb, enb, lock, inj_en,
       preset or cp_en up to four cycles after the next write, which clears n_refused.
   * - R33
     - The loop bench took 1578 to 1640 CPU-s a corner in the sign-off run on ea2bfaa.
     - breaks the CI budget
     - The trim DAC's decode moved into the logic (50 devices out of the pump). The lock run's length is
       set from the model's τ at the corner, 1.1 times (1.2 since the pump's repeated mirrors, failure
       notes) the compares that bring the start error under 0.3 ps, plus four read compares (read over four instead of six settled compares, spe moved by
       at most 0.016 ps and the spur by 0.3 dB). The ss loop now settles with τ of 4.8 compares
       against 10.1.
     - Sign-off run of ``.ci/run`` on a clean clone of 514d30b (empty HOME): the loop bench took 916.8,
       988.2 and 903.3 CPU-s at tt, ss and ff (at most 18 CPU-minutes a corner), the bands bench 214.6,
       216.6 and 315.6 (ff repeats the ring runs that stall at -40 °C, README), and the benches and
       planted faults together 7145.8 CPU-s, 119.1 CPU-minutes (within 140).
   * - R34
     - The fine range's drift margins were measured at N = 16 only.
     - loses lock in operation at the ends of N
     - The stronger fine switch (R26) widens the fast end at ss.
     - ``SIGNOFF_N=N make drift`` for N = 14 to 18 on c03d0b0 (schematic). Fine range left on the slow and
       fast side after the search's worst error and the drift held, in % of frequency:

       ====  ==============  ==============  ==============
       N     tt slow / fast  ss slow / fast  ff slow / fast
       ====  ==============  ==============  ==============
       14    +6.08 / +5.70   +4.92 / +9.94   +7.80 / +1.95
       15    +6.54 / +5.72   +4.37 / +10.11  +9.32 / +2.63
       16    +6.46 / +7.61   +4.91 / +9.09   +8.75 / +2.74
       17    +6.10 / +7.24   +5.71 / +8.40   +8.60 / +2.40
       18    +6.40 / +7.05   +4.94 / +7.52   +9.44 / +2.56
       ====  ==============  ==============  ==============

       Every margin is positive and at least 1.95%, above the 1% aim. The drift held is 5.25 to 5.44%
       at tt, 3.48 to 3.73% at ss and 6.23 to 6.55% at ff.
   * - R38
     - The top of the range at ss had no room: band 0 at vpreset ran 4.601 GHz against N = 18's keep
       threshold of 4.5625 GHz (0.85%), and with every wire load doubled the search would keep no band
       at N = 18.
     - no lock at N = 18 at ss with the layout's wire loads
     - The mux's four gates, which sit in the ring's path, went from 40 to 20 nm (failure notes, "Top
       of the range and a late ring", for the changes tried). The bands bench prints
       ``keep_margin_n18_pct``, band 0 at vpreset over N = 18's keep threshold less one, held at 10%
       by the project row keep_margin at every corner.
     - Bands bench in sign-off (README, schematic): ``keep_margin_n18_pct`` +53.49, +15.44 and
       +97.79% at tt, ss and ff, on 1fb5a30. With every wire load doubled, ``signoff sim signoff/mdll.toml bands
       --corner ss --at cwire=0.3e-15`` on 9528c48 (schematic) read +7.37% (band 0 at vpreset against
       4.5625 GHz), the highest band's fast end 5.5147 GHz and the lowest band's slow end 2.1294 GHz.
       The drift margins at N = 14 to 18 (``SIGNOFF_N=N make drift`` at tt, ss and ff, on the ring of
       9528c48, schematic) are at least +6.27% on the slow side and +3.18% on the fast side (ff, N =
       14); the presc and selcnt benches in sign-off count right up to the new fastest frequencies
       (README). `make wireload`, which runs the band search at N = 14 and 18 with the loads doubled,
       is not built yet (pending list).
   * - R39
     - CI took 26 minutes on 8 cores (118.6 CPU-minutes), and the benches still to come would take it
       past the specification's 30-minute aim.
     - CI time
     - The budget is 250 CPU-minutes and 60 minutes on 8 cores, no bench over 25 CPU-minutes a corner.
     - ``.ci/run`` on a clean clone of 04c9c80 with HOME empty and nothing else running (README,
       Results): 40.9 minutes on 8 cores; the benches' ``cpu_s`` add up to 157.1 CPU-minutes, and with
       the planted faults' reruns to 192.1. The largest bench is the loop bench at ss, 18.4
       CPU-minutes. The cuts: a bias settling run without the reference buffer and at longer steps,
       lock_n's transistor cycles at 4 ps (2.5 at ff), cheaper model runs and cold starts, five late
       starts at 3 ps in the inject bench, four logic cases at once. The 30-minute aim is missed
       (pending list); the shares set earlier for single benches gave way to the 25 CPU-minutes a
       corner. On 8f6862a: 42.2 minutes, 175.6 CPU-minutes of benches and 210.8 with the faults' reruns,
       the largest bench the loop at ss with 20.0 CPU-minutes (README). Runs on 1fb5a30 and b5e440c before the cuts took 55.6 and 61.6 minutes.
   * - R40
     - A late ring lost its injected edge and never relocked: ``make loop CORNER=ss N=17
       LOOP_START_UI=-0.25`` fell into a stalled mode, and a supply step of -15 mV after lock did the
       same.
     - loss of lock and a stalling clock on a 15 mV droop
     - The reference buffer delays ref's rising edge on a ramp charged from the bias (scaled as 18/N)
       and gives the select counter a window, pre, before it. In that window force sets sel, so the
       mux takes ref's low level and a late ring's last high phase is cut before ref rises; force
       also holds the counter's clear, and bits 1 to 4 hold their second stage high while clear is
       high (failure notes). The model follows: ref's rise and fall, pre's window and the cut are
       fitted per corner, and its error is read from ref to fb as the transistors' is.
     - Inject bench in sign-off (open loop, a ring made slower cycle by cycle, N = 14 and 18):
       ``late_start_max_ui`` 0.4237 and 0.4043 (N = 14 and 18) at tt, 0.4278 and 0.4815 at ss and
       0.3978 and 0.4351 at ff on 1fb5a30, held at 0.3 by the project row late_start. ``INJECT_SWEEP="0.1 0.2 0.3 0.4 0.42 0.44 0.46" make inject CORNER=ff
       N=14`` on 55ed33d (schematic) handed over every start up to 0.4442 UI. ``make loop CORNER=ss
       N=17 LOOP_START_UI=-0.25`` on 7a5f903 (schematic and model, band 6, trim -12): start error
       0.2056 UI slow, locks with 17 periods in every cycle, τ 4.143 against the model's 4.431,
       ``model_error_pct`` 6.94 (limit 20), static phase error -0.711 ps, 1074.3 CPU-s. At ss, N =
       18 on 1fb5a30, ``make loop`` from 0.2867 UI fast and with ``LOOP_START_UI=-0.25`` (read as
       0.2035 UI slow) both lock with N periods in every cycle, ``model_error_pct`` 1.04 and 6.04
       (README). ``make droop
       CORNER=ss`` (schematic, 20 compares after the step, no reference cycle without N periods in
       any run): N = 18, band 4, trim -12, on 55ed33d: -15 mV worst +50.617 ps, back within 10 ps for
       four compares after 8; -25 mV worst +52.343 ps, after 12. N = 16, band 8, trim -12, on 1fb5a30: -15 mV
       worst +46.549 ps, back after 8; -25 mV worst +61.526 ps (the detector's error held near +61 ps
       for three compares), after 11.
       Beyond about 60 ps the detector sees the cut's edge, so its late side saturates near +52 ps at
       N = 18 and the recovery from a larger step is slew-limited (failure notes).
   * - R45
     - The pump's copies of ibias into its units ran at low overdrive from single reference devices
       (mirror ratios 4.2 to 11.7 against 8). On five seeds at tt (d7c8f8c, schematic) the pump's
       current spread from 28 to 94 µA, its dn/up ratio reached 1.87 and 1.48, and the trim's step
       spread from 0.20 to 1.24 ps; the 13.6 ps offset of one seed lay 39 codes past the trim's end.
     - g and bandwidth spread by over three times; static phase error past the trim
     - Every copy in the pump is repeated instances on both sides (no m=): a sixteen-unit input diode,
       a 32-unit copy into the reference, 24 reference units and 24 units a side, the sources at 1 µm
       and the sinks at 3 µm near gm/Id of 10 and 9, which is what the headroom at 0.665 V with vctrl
       from 0.25 to 0.45 V allows; repeated OTA pairs and loads, a follower under the source OTA so
       pgate reaches the sources' level at ss, and 32-unit bleed DAC diodes. The longer units brought
       three failures, each fixed (failure notes): the source loop rang inside the loop (so_out made
       its dominant pole, 5 pF, no Miller capacitor); the units, which now hold their current through
       the steering switches' gaps, gave about 10.7 ps of up at tt (up's dump switch a stage later,
       so both pairs steer their vctrl switch first on both edges; the trim's flip moved from -13 to
       5 at tt); and a low-pass in front of the OTAs added to C_int for slow moves (taken out). Up and
       down still part by up to 14% on one seed of five: 5% would take about 200 units a side
       (pending list).
     - ``make mirrors_mm`` in sign-off (rows mirror_icp_spread and mirror_updn), schematic, on 8f6862a: the pump's current lies
       between 54.32 (delta) and 61.85 µA (amber), +8.52% at most against 57.00 nominal; the trim's step
       -24.48% (amber); up and down -14.05% on ember at 0.45 V and at most +4.37% on the other four
       (pending list); no seed failed (README).
       ``make loop CORNER=tt N=16 SEED=delta`` and ``SEED=amber``, the seeds of the lowest and the
       highest pump current, on a5b66a1 (schematic): delta (pump 54.32 µA) locks in band 19 at trim 5
       with N periods in every cycle, lock error 1.899 ps, τ 4.472 compares against the model's 4.298,
       1610.9 CPU-s; amber (61.85 µA) locks in band 18 with N periods in every cycle, lock error 4.505
       ps, τ 3.980 against 3.725, 1454.8 CPU-s. Their static phase errors, +1.169 and +0.866 ps, are
       read at tt's preset code, not at the code the logic would pick on that seed (early in none and in
       all of the read compares); the static phase error under mismatch stands in the pending list.
       ``make model CORNER=tt SEED=amber``
       on 5669943 (model fitted to the schematic blocks): bandwidth 9.835 to 11.888 MHz, g 0.219 to
       0.258, peaking at most 0.895 dB (502.5 CPU-s); ``SEED=delta``: 9.094 to 10.530 MHz, g 0.204 to
       0.233, at most 0.801 dB (526.7 CPU-s).
   * - R46
     - On one seed at tt (d7c8f8c) the switched-capacitor reference's copy into the pump settled to
       half its current and still crept after 1.8 µs (3.65 µA, held at 0.380 V against 0.349). Its
       copies ran at low overdrive from three 8-fin units on one gate, the OTA's pair and loads were
       single fins, and the ramp's eight units hung on the same gate.
     - g halved on one seed in five; the early-select window moves with the ramp
     - 24 units of one fin on each side of the reference and the pump copy and 16 of four fins for
       the ramp, each group above a source resistor that drops about 85 mV at tt, so a unit's offset
       moves its current about three times less; the OTA holding the switched capacitor has 12 input
       units a side at 400 nm and six load units a side at 700 nm. The seeds draw threshold offsets
       only: the resistors' own mismatch is not simulated.
     - ``make mirrors_mm`` in sign-off, schematic, on 8f6862a: ibias +7.69% and the ramp's current +6.11% over the
       five seeds, every bias moves by at most 0.009% over its last reference cycles, the slowest
       settles with τ = 104.8 ns, and the OTA's offset reaches +15.07 mV (amber), which the switched
       capacitor's current follows through held (README).
   * - R47
     - While preset was high, two switches tied the bias's reference branch as a diode, and held sat at
       about 458 mV at ff against a vsc of 367 mV. When preset fell with cp_en, the OTA took gate over,
       the pump's bias and the ramp's current dipped by 66%, and ref's edge, which waits on the ramp,
       came up to 181 ps later over the first compares. The search leaves the ring 0.35 to 0.63 UI fast
       at ff, so the ring was 0.73 UI early at the second compare. Every lock bench started with preset
       low and the bias released, so none saw it.
     - can break lock at ff; at best spends the loop's settling before the trim
     - The switches are taken out and the OTA holds gate from enable on. Its 2.8 µA tail slews gate
       from the rail in about 100 ns, and the bias settles within about 80 reference cycles of enable,
       inside the band search (failure notes, Start in the logic's order).
     - ``make start`` at ff, N = 14 and 16 (its rows are not in sign-off for CI's time, pending
       list): the core in the logic's own order, the bias after 241 cycles with preset high,
       the ring free at vpreset in the searched band, inj_en, then preset and cp_en two cycles later at
       trim 0, and 32 compares. On a106f71 (schematic, before the fix) ref's edge moved by +181.104 and
       +162.154 ps and the lock errors were 7.927 and 9.822 ps. On the circuits of e02a4e2, at tt, ss
       and ff for N = 14 and 18 and at ff for every N from 14 to 18, ref's edge moved by at most +0.973
       ps, the pump's bias by at most -1.022%, and the lock errors were 0.953 to 4.841 ps with N
       periods in every cycle (README).
