# Design failures

Each entry is a failure met while building the first closed loop, with its cause and the fix. Figures come
from schematic simulations at the corner named.

## Delay line and mux

**Fine control could not stay linear over 0.3 V.** Frequency against vctrl is S-shaped: below about 0.25 V
the control device is in weak inversion, and above about 0.45 V the series switch gated by the stage input
limits the branch. Source degeneration made it worse, because the degeneration device became the limit.
We use the steepest 0.2 V (0.25 to 0.45 V), where kappa is 0.51 to 0.61 /V at tt (band 12), about twice
the planned 0.3 /V. With the planned I_cp of 65 uA and C_int of 500 fF the loop gain g is about 0.3, not
0.16; about 35 uA would restore it. The pump was not re-sized in this first cut, so the loop settles faster
than planned, and the bandwidth and peaking rows wait for the model.

**Floating capacitor plates broke the band steps.** With the switch open, the 0.15 fF wire load on each
plate sat in series with the MOS capacitor and kept the small bits at about 60% of their weight against
95% for the large ones. Carry steps were 2.5 times the average (6.3% from band 7 to 8 at tt). A 1-fin
PMOS per bit now holds an off plate at vdd, and the unit capacitor has a long gate, so the steps are smooth.

**Keepers too weak to break the common-mode latch.** With 1-fin keepers the power-up run gave no
oscillation at any corner (ring_p = ring_n at about 0.03 V). Started in the latch with a 10 mV offset,
1 and 2 fins held it, and 3 fins escaped only with 60 nm main devices. The keepers are now 4 fins with the
main devices at 40 nm, which buys back the speed at some extra current.

**Operating point failures at ff.** A few band codes failed at -40 C: the operating point went singular in
the capacitor devices' internal nodes, or the time step collapsed at the sel edge. The bands bench carries
`rshunt=1e12` and reruns a failed case with KLU, then with a 1 ps step.

**Band bench over its CPU aim.** A fixed 2 ps step took 522 s at tt and 629 s at ss. The step is now 1/80
of the period, which reads periods about 0.2% long against a 0.5 ps step.

## Reference buffer, output buffer and prescaler

**Pass gate too slow for the matched ref path.** A 2-fin pass gate against a 2-fin inverter left ref 15 to
18 ps late at every corner. An 8-fin gate, a 4-fin input stage and cross-coupled aligners fixed most of it.

**Residual ref/refb skew of 1.2 to 1.9 ps.** ref was late, worst on its rising edge. A 6-fin ref pull-up
and 28 nm refb drivers brought the skew to 0.33 ps or less at every corner. Lengthening the split inverter
did almost nothing, because the aligners set that node.

**Two-stage output buffer did not reach the rail.** 2 to 8 or 2 to 10 fins peaked at 0.56 V on 0.665 V at
ss and 5 GHz. The buffer is now four stages (2, 4, 10, 24 fins).

**Prescaler bench step.** A 5 ps maximum step lost output edges and would report false failures, so the
bench keeps a 1 ps step and costs about 700 s of CPU a corner.

## PFD, charge pump, filter and bias

**Beta multiplier had no loop.** The 8-unit branch drained into a node fed by an extra PMOS instead of the
PMOS diode, so the circuit could not regenerate. It is now wired to the diode.

**Start-up current leaked into the bias.** The sense NMOS was too weak against the pull-up, so the kick
device stayed half on and set the current instead of R. A two-high sram pull-up, an slvt sense device and
an rvt kick device fixed it.

**Bleed DAC switch chains would not converge.** Series switch chains left a node floating between two off
switches, and the operating point failed. The decode now drives one switch a group.

**Sink half of the bleed DAC was dead.** Its reference diode was fed by another NMOS, so sink codes gave
about 1% of an LSB. A sweep over all 32 codes found it, and the diode is now fed from a PMOS mirror.

**Bleed LSB needed three passes.** The three-high unit stack does not divide by the fin ratio, and the
ratio of bleed to I_cp moves with corner. At 84 diode fins the ss LSB came out at 0.66 ps; at 96 fins it is
0.58 ps (pump bench, ss).

**Arbiter could not decide at ss.** Fed by the up and dn pulses, which last only the reset time (about
30 ps at ss), the mutex could not resolve 4 ps and early stuck. It now sees the gated clocks, with a latch
that follows it while both clocks are high. Its offset was +0.86 ps at tt and ff but -1.02 ps at ss, just
over the 1 ps budget. After the mend the model bench's detector sweep places it within ±0.25 ps at tt, ss
and ff.

**Pump bench slipped a cycle.** The PFD's operating point can sit between states, so the first cycle
slipped and the charge came out with the wrong sign. The bench, like the loop, holds en low at the start.

**Pump headroom at the top of the span.** The up current falls above vctrl of about 0.5 V at tt (56 uA at
0.55 V) and about 0.45 V at ss (22 uA at 0.6 V), and vpreset sits at 0.857 vdd (0.60 V at tt), above the
delay line's fast end of 0.45 V. The filter's capacitors were fitted flat over 0.30 to 0.65 V, and C_int
moves from 500 fF at tt to 380 fF at ss and 740 fF at ff, so I_cp/C_int leaves the loop-gain window at
ff. Re-centring the pump, filter and vpreset on the delay line's 0.25 to 0.45 V is still to do.

**Bias start-up transient fails numerically.** A run of enb falling stops with "timestep too small" on
ibias at tt and ff, and with tighter tolerances at ss and ff. vpreset settling was measured in scratch runs
only: 1.19 us to 1% at tt and 1.49 us at ss, most of the cold-start budget.

## Closing the loop

**Stand-in PFD and buffers stopped the transient.** The loop was first closed with behavioural stand-ins
(XSPICE flip-flops behind analog-digital bridges for the PFD, a B-source pump, ideal filter and bias, and
first also B-source reference and output buffers) around the transistor ring and select counter. Every try
stopped with "timestep too small": at 3 ns on the pump enable edge, then near 6.9 ns on the stand-in
reference buffer, and with the real buffers again near 6.9 ns. The bridges and B-sources switch in one
step while the ring's edges are a few picoseconds long. We stopped there and closed the loop on the
transistor PFD, pump, filter and bias as soon as they existed. The stand-ins were later removed, and the
behavioural model in model/ took their place.

**Operating point of the whole core failed.** With every block as transistors the core's operating point
did not converge. The select counter alone reproduced it: its TSPC nodes have no DC path while the clock is
static. Every loop deck now carries `rshunt=1e9`, a 1 Gohm path from each node to ground, which moves vctrl
by well under 1 nA.

**Loop run far over its CPU estimate.** The whole core is about 700 devices and took 28 s of CPU per
simulated nanosecond at a 1 ps step (3.2 Newton iterations a step), against the plan's 7.7 s. The lock run
uses a 2 ps step, which halves that and moved the second compare by 1.4 ps at tt; the ring's frequency
curve is measured without the pump, filter, bias and reference buffer, which do not load the ring.

**Static phase offset of 9.1 ps untrimmed.** With trim 0 the loop at tt settled with the ring's edge 9.1 ps
ahead of the reference at the PFD inputs, so the largest error over the last 16 compares was 10.5 ps and
the static phase error at the output 3.7 ps. A bench of the PFD and pump alone, with vctrl held at 0.40 V,
gave a net charge that crossed zero between -4 and -1 ps of fb lead with fast fb edges (though not
monotonically), and stayed positive down to -10 ps with 60 fF on the fb input. The slow ring edge at the
PFD's fb input is the likely cause. The detector and the mux now cross the ring's slow edge once,
in the shared squaring gates, and the arbiter was mended (see below).

## Self-calibration: pump reference, fine range and dividers

**The switched-capacitor reference has no operating point.** With clk_ref still, C_sc draws no current,
the OTA turns the reference branch off and ibias falls to zero, so any deck with preset low failed or
started with no pump current. Every deck that needs the pump now starts the bias from the state that a
clocked run of the bias alone settles to (`pump::bias_start`, 160 reference cycles, checked to 0.5 mV
over the last ten).

**The reference's OTA slewed for over a microsecond.** From enable, its 0.3 uA tail had to pull the 2 pF
compensated gate from the rail, which took most of the cold-start budget. While preset is high the
reference branch is now diode-connected through two slvt devices, so the gate starts within about 10% of
its level when preset falls.

**Switch parasitics added to C_sc.** Large pass devices put their junctions in parallel with the 101 fF
capacitor at ff and moved I_cp with the corner. The pass pair is now 3 fins each (slvt, to pass half of
vdd at the lowest supply) and the dump device 2 fins.

**The model bench's bias run stopped at the clock edges.** Fitting the bias settling with trap, the run
stopped on a time step at the clock edges at ff. That run uses gear integration with a 5 ps maximum step,
and ibias needed about 1 us to settle there.

**Tuning gain rose 60% from band 0 to band 31.** With one fixed control device, the heavier bands (more
capacitance on the stage) saw a larger share of the fine branch and kappa rose from 0.44 to 0.65 /V at tt,
which took the whole loop-gain window once supply was added. Extra control devices switched by the clear
upper band bits, three of them behind a chain of enables, flatten kappa to 1.26 to 1 over all bands at tt.
The corner spread of 1.55 to 1 is left (see the pending list).

**The fine range did not hold the temperature drift.** At the kept band the ring moves by about 0.12% per
degree at tt, so the sizing rule (search error, plus 20% of a step, plus twice the drift held) needed
more fine range than the first control devices gave. The fine branch's control devices were doubled to
6 fins (slvt, 40 nm). The sizing is in the design review's record of R23.

**Select counter left count0 high after a set.** Cleared at its output alone, count0 fell only at the
would-be edge, and the higher bits had no time to follow before clear let go. The set now also pulls
bit 0's first-stage node high, so count0 is cleared while the clock is still high.

**Divider benches too long for sign-off.** The prescaler bench took about 700 s and the select counter
sweep over 20 minutes a corner. Both now sweep a few frequencies from the lowest band up to 5% past the
fastest frequency the band search (prescaler) or the injection start (select counter) can reach at the
corner, which the bench finds on the ring itself, and each run uses a short ring deck started with uic.

## Behavioural model and co-simulation

**Step control of the model's stage capacitance.** ngspice limits the time step by the truncation
error of its own capacitors only, so a node charge kept inside the Verilog-A stage let the solver step
over edges. Each stage's node capacitance is a plain 1 pF capacitor in the netlist.

**Bridge quantisation moved the edges.** An adc_bridge reads its input only at the solver's time points,
so an edge could land up to one step late (5 ps). Every model stage and the bench's reference land a time
point on the crossing itself, and the bridges switch there.

**Mux race in the model.** With both mux paths given their own fitted delays, a release of sel left both
NANDs high for the difference of the two delays and cut a runt. The reference path now lets go of sel
2 ps after the feedback path takes over.

**Parallel OpenVAF compiles broke each other.** openvaf keeps intermediate files beside its output, so two
benches compiling at once read half-written files. Each compile runs in a folder of its own and renames
its result into place.

**The model's operating point failed.** The Verilog-A stages and the digital logic have no consistent DC
state at a ring's edge, so every model run starts with uic from set node levels.

**Logic events restarted the solver.** Each XSPICE event is a time point of the analog solver, which
restarts from a small step, and gates of a few ps spread the events out. Gates and flops in the model
are 10 fs, so the events of one edge are bunched together and the restarts are few.

**The model ring rang after every switch.** The trapezoidal rule rang after each step of a stage's
current, which put 0.03 to 0.07 ps of numerical jitter on each ring period and 0.3 ps on each compare, so
the fitted bandwidth moved by 5 to 10% with the solver's tolerances. The model runs with backward Euler
and no step-error control on its own capacitors (`maxord=1 xtrtol=1000`), and each stage switches with
a small hysteresis just after a time point. The free-running period's scatter fell from 0.067 to
0.0008 ps rms.

**Half the model's time points went into crossings.** A stage placed its time point exactly on its
switch level, so rounding left it just short, the next step fell to the 1 fs floor and took a dozen
steps to grow back. Each stage now aims its time point a little past the level that the next stage
checks, and the first stage stops a little short of its switch point on the bridge's ramp.

**The model's kept bands were not the measured bands.** The rough table chose which bands to measure,
but the search on the finished table kept others, so at tt N = 14 and 18 ran on interpolated bands.
The fit now repeats until every kept band has been measured at all three points (ff needed a second
round).

**Co-simulation spent its time handing over.** ngspice's Icarus bridge keeps vvp in a second thread and
hands over at every analog time point, which cost about 50 us of CPU a point on these machines, and the
OSDI loader's OpenMP barriers made a futex call at every point even with one thread. Our own bridge
(tb/cosim_shim.c) keeps the same handshake but switches stacks in ngspice's thread and gives OpenMP
serial entry points. Event logs of the same deck were identical with both bridges, and a cold start
fell from 50.8 to 28.8 CPU-s.

**Logic bench over its budget.** Ten cases took 2000 to 3400 CPU-s. With the model and bridge changes
above, the register case running on from the N = 16 cold start, the loss-of-lock cases stepping the
reference 32 cycles after lock, and each case stopping a few cycles after its last check, the bench
takes about 400 CPU-s. A 20 ps maximum step gave no gain, and a resolution of 1 ps moved the N = 16
search to another band, so neither is used.

**The loop's bias start was not settled.** The lock run first started from the bias state after 50
cycles with preset high, and a run of the bias continuing from there still drifted 5.1% over 45 cycles
(8.25 to 8.67 uA), so the loop gain rose during the lock run. The lock run now starts from
`pump::bias_start` (160 cycles, preset released after a third), and the bench fails if the pump's bias
current moves by more than 1% from the first to the last reference cycle (at most 0.071% at tt, ss and ff).

**The output's zero and the arbiter's flip were 1.43 codes apart.** In the trim sweep at tt the arbiter
flipped between codes -7 and -6, while the output's injected period was right at -5.07, so a search
driven by early would settle about 0.7 ps from the output's zero. Cause: the two sides of the mux did not
inject alike. Runs of the core at tt with vctrl held by a source, so that vctrl sets the ring's error at
each compare (five reference cycles each, scratch decks not kept), put the p side's injected edge on the
ring's rhythm within 0.2 ps where early flipped, but the n side's 1.7 ps early. fb_n, the n side's
injection edge, fell in 8.7 ps (20-80%), against 5.4 ps for refb, and the mux's n-side NAND answered the
slow edge later. The ring averages its two sides, so the output was right where the PFD saw the ring 1.2 ps
early. Fix: the squaring gates' NMOS went from 4 to 5 fins, so fb_n falls in 7.8 ps and earlier against
the ring's other edges. In the same held-vctrl runs the two sides then agreed within 0.1 ps, and the
output's zero lay between the two runs where early flipped. `make trim CORNER=tt` then put the flip at
-6.5 and the output's zero at -6.89, 0.39 LSB apart. `make inject CORNER=tt` showed the first
half-period after injection 0.23 ps longer than a free one at N = 14 and 0.59 ps shorter at N = 18,
where it was 1.40 ps longer before. Not cured: one held-vctrl run at ss (far from lock) and one at ff
(near lock) had the n side's injected edge 2.1 ps early and 2.9 ps late against the p side's, so the
zero and the flip part there. With tt's trim code at every corner, the sign-off run on 0e119ee put the
output's static phase error at +1.082 ps at ss and +1.710 ps at ff (-0.678 and +0.820 ps before the
change) and the spur at ff at -43.4 dBc (-49.6 before); both rows are still met. The offset bench that
finds the trim at each corner is not built yet.

**The model settles later than the transistors at small errors.** The transistor loop's gain rises as the
error shrinks (about 0.134 at 69 ps and 0.17 near 1 ps at tt) while the model's stays near 0.155, so the
settling time constants differ by 9.5% at tt and 14.8% at ff (row model_agreement, at most 20%). The
cause of the transistors' rising gain is not found yet, and the model was not tuned to the bench.

## Benches

**Error lines in ngspice logs went unseen.** In a Tcl regular expression `\b` is a backspace, not a word
boundary, so the pattern for `Error` and `Fatal` lines never matched, and a deck whose `wrdata` failed
could still pass with a table left from an earlier run. The patterns use `\y`, and `sim::meas` also
refuses NaN and infinite values. No kept log held such a line when this was found.

**A band pick could return band 0 unmeasured.** The inject bench fell back to band 0 when no trial reached
the target and never ran it. It now measures band 0 in that case and stops if it is too slow.

**A device current read as zero.** In a transient, `.meas` on a device vector that was not saved (such as
`@n...[ids]`) returns 0 with no error. The loop bench saves the pump's bias devices and reads them from its
waveform table.

**The loop bench was twice its CPU budget.** The lock run of 44 reference cycles at a 2 ps step read
about 2640 CPU-s at tt in the sign-off run on c813448 (848 devices, 3.7 Newton iterations a step), and the
bench 2626 to 2743 CPU-s a corner there, beside other benches. KLU saved 8%. A 3 ps step moved the first
compares by 2.8 to 4.7 ps, and 36 cycles raised the lock error at ss to 10.07 ps, so neither is used.
In five-compare runs at tt, reltol 2e-3 saved no CPU (545.7 against 551.9 CPU-s for the short bench),
and a 4 ps step halved the lock run's CPU but lowered start_error_ui from 0.2758 to 0.2312 and moved the
first compares by 7 to 9 ps. A reading of the whole bench at tt "with no other bench running" gave
2719.5 CPU-s, 2320 of them in the lock run, with three short experiment runs beside its last ten
minutes. Later the same lock deck, run alone by ngspice with `rusage`, took 1196 s of analysis (89804
time points, 338380 Newton iterations, about 3.5 ms an iteration; three short bias runs beside its last
two minutes), about half the earlier reading. That suggests the earlier readings came from a loaded
machine; the cause was not found. In five runs of 40 ns of the same deck side by side, the bypass option
gave the same iterations and time (the OSDI devices are not bypassed) and abstol 1e-9 saved 3.6%, so
neither is used; a 10 ps step in the bias start-up run failed to converge at ff.
Fix: the lock run is 40 cycles, 23 compares to settle and 16 judged. The largest judged error rose from
4.08 to 5.65 ps at ss and from 0.49 to 1.02 ps at tt (with the 5-fin squaring gates), within the 10 ps
row. The bench then took 1364.6 CPU-s at tt run alone, and 1424.4 to 1453.9 CPU-s a corner in the
sign-off run on 0e119ee, where the whole CI came to 132.5 CPU-minutes. The margin to 25 CPU-minutes a
corner is small: two later sign-off runs read up to 1464.9 CPU-s (3f75947) and 1612.0 CPU-s
(e6cc166, over 25 CPU-minutes at tt and ff), so the bench is not yet safely inside its budget (pending
ci_budget); the next step is a faster loop at ss, so that fewer cycles settle.

**The pump's mirror lost its ratio at ss.** The diode mirror gave 6.72 times its reference at ss against
8.06 at ff, with vctrl at 0.35 V (operating point). The reference diode sat at its own gate voltage while
the output units sat at vctrl less the switch drop, and the sources were in triode at ss. Fix: each
reference unit runs behind an eighth-size replica of its steering switch, whose far end an OTA holds, so
the units see their reference's drain voltage. The pump bench then read icp_over_cint 39.28, 36.84 and
41.79 V/µs at tt, ss and ff (schematic, `make pump`), against 38.54, 30.61 and 42.58 before.

**The switched-capacitor reference ran short at ss.** It gave 0.9575 of C_sc · vdd/2 · f_ref at ss
against 0.9923 at tt. The bias OTA's systematic offset (100 nm loads) left held 5.8 mV under vsc, and the
bias's 2-fin copy lost current because the pump's input diode sits about 45 mV above held at ss. Fix:
150 nm OTA loads, 8-fin copy units behind an OTA zero, and a 10-fin pass pair, after which the pump bench
read a ratio of 0.9885, 1.0017 and 1.0111 at ss, tt and ff.

**The loop bench ran one compare more than it planned.** Its run length was set to the planned compares
plus one, and its own count check then failed the run, since the first reference edge has no ring edge to
meet and is not a compare. Fix: the run holds exactly the planned compares.

**The ring's measurement procs landed in the model's namespace.** The model script sourced the ring
script from inside one of its own procs, so `namespace eval ring` made behav::ring, and calls to ring::
found nothing. Fix: the ring script is sourced at the global level.

**The fine gain fell at the top of the fine range at ss.** The series switch, gated by the stage's input,
conducts only once the input has climbed, so near 0.45 V the control device sat in triode and the switch
set the current. The ring flattened near 5.1 GHz at ss (band 2), and kappa_spread over the kept bands read
2.91 at ss and 1.68 at tt (`make kappa`). Fix: a 24-fin, 20 nm switch in place of 16 fins at 40 nm, and
the chained band extras in rvt with three times the fins, which brought the spread to 1.74 at ss, 1.41 at
tt and 1.39 at ff. Putting the control device above the switch was tried first and made it worse (0.23
/V at ss, band 2, then a negative gain). The 1.3 aim is not met: at ss the switch still limits the top
segment (0.88 against 1.54 /V), and at tt and ff the bottom segment is the slvt device near its threshold.

**The ring runs at ff stalled on a 3 ps step.** At ff band 27 at 0.387 V stopped on "Timestep too small"
1.11 ns into the run. Fix: ring::exact repeats a stalled run once at 1.5 ps.

**The output's zero parted from the detector's at ss and ff even with equal loads.** With the select
counter's mux and clock loads mirrored on mux_n and fb_n, the p-n skew of the injected edges less that
of the free-running ones moved only from 2.87 to 2.75 ps at ss and from -1.52 to -1.65 ps at ff, because
the ring's own p rise and n fall cross 4.0 ps apart at ss and -0.8 ps at ff, and the squaring gates pass
that on. A 2-fin cross-coupled pair on fb_p and fb_n brought it to 0.17 to 0.54 ps at the three corners,
but it slowed the ring by 2.4 to 2.5%, and band 0 at ss then ran 4.491 GHz at vpreset against the
4.5625 GHz that the search needs at N = 18 (4.546 GHz with 1 fin, 4.601 GHz without the pair). The pair
was taken out, so the corner spread of the zero remains.

**The pump's bias dips when preset falls.** While preset is high the reference branch is a diode, and
with the 8-fin copy units held sits at 409 mV at ss against a vsc of 331 mV. When preset falls the OTA
swings gate up, ibias drops from 8.07 to 5.96 uA (ss, before the 81 fF C_sc), and it comes back with a
time constant of about 20 reference cycles. The loop bench's 120-cycle bias run then left held moving by
3.2 mV over its last ten cycles at ss. The bias run is now 200 cycles. The dip itself is not mended: at
a 20-cycle time constant about an eighth of it is still left after the logic's 40 settling cycles
before the trim. The diode start was later taken out (Start in the logic's order).

**The trim sweep's runs at ss were not settled.** With the faster pump the first compare of a near-lock
start came out 12.8 ps early at ss (0.051 UI), and 16 compares left 0.36 ps of it over the read
compares (loop gain 0.20), so the run failed its own 0.3 ps check. Fix: 20 compares to settle.

**The static phase error at tt went over 3 ps at the old trim preset.** After the pump, fine-branch and
load changes the loop bench, still preset at tt's old code -7, read spe +3.066 ps at tt, +1.119 ps at ss
and +2.477 ps at ff (d63e104, early in every read compare at every corner). The flip had moved to
between -13 and -12 at tt. Fix: the bench presets the code the logic's search settles on at each
corner, from the trim sweeps (-13, -12 and -9).

**The monitor bench failed in sign-off after the decode moved into the logic.** Its testbench connects
mdll_ctrl by `.*` and had no nets for the new bleed enables, so Icarus refused to elaborate it. The unit
tests and the other logic benches had been updated, but `make monitor` had not been run. Fix: the
testbench declares bleed_source_n and bleed_sink.

The loop bench's CPU budget, after the attempts above: the trim decode moved into the logic, the
run length set from the model's settling (1.1 times its time constant, four read compares) and the
faster ss loop from the pump and fine-branch changes brought the bench to 916.8, 988.2 and 903.3 CPU-s at
tt, ss and ff, and the whole CI to 119.1 CPU-minutes, in the sign-off run on 514d30b.

## Lock from the loop

**The model did not follow a slow start.** At tt, N = 15, from -0.25 UI (band 18, trim -13) the
transistors settled with τ 4.33 compares while the model's fit gave 0.22, so `model_error_pct` read
94.99 (run on 28af364). The model released sel a fixed 40 ps after the injected edge, where the select
counter's latch holds sel until the ring's own would-be edge. A slow ring's would-be edge came about
73 ps after the injected one, so the model's PFD, gated by sel, never saw it and up held all cycle, and
the mux switched to a low fb and made a runt, after which the count went wrong. Its tuning table also
ran on straight past its last point (5.64 GHz at 0.7 V in band 18, where the ring gives 4.83 GHz).
Fix: the model's select latch follows selcnt (set from the count edge, released by a high mux once the
would-be edge has come), its PFD is gated by the one-edge gate as in the core, the tuning curves bend flat
beyond their points, and the preset resistance is fitted from the filter's own settling. `make loop
CORNER=tt LOOP_START_UI=-0.25 LOOP_COMPARES=32` then read 11.49% (N = 16). The bench had to be given
its compare count, because it took the logarithm of the signed start error. It takes its size now.

**A pump enabled at the compare's reference edge held up for a whole period.** In `make enable` at tt
(N = 16, ring 5 ps early) cp_en released 8 to 10 ps before the reference edge at the PFD let up fire
while dn's flop was still held in reset. up held 3.65 ns, vctrl rose 125 mV, and the next compare added
118 mV more, past the fine range's top. At the edge itself, 20 ps after it and 12 to 20 ps before it the
compare was either skipped or normal. Fix: cp_en and preset now change on the falling edge of clk_ref,
half a period from any compare.

**The co-simulation's reference moved by up to 0.6 ps from cycle to cycle.** Its pulse source had no
time point at the crossing, so the model's bridge on ref_in switched on the next time point. The
model's error then alternated by about 1 ps near lock, the trim's decisions near the flip came out at
random, and at N = 18 the walk took six codes, so lock rose at 2.146 us. Fix: the reference is a pwl
with a corner just past half swing on every edge, as the model benches' own reference has. N = 18 then
locked after one step of the walk at 1.666 us.

**Model bench over its CPU share.** With the cold start read at every N from 14 to 18 the model bench
took 570.7, 515.4 and 559.6 CPU-s at tt, ss and ff in the sign-off run on 18e230f, over the 540 set for
it at tt and ff. Cause: each cold start simulates about 1.9 us of the model at its 5 ps step, at about
16 CPU-s a simulated microsecond, so the five take about 171 CPU-s a corner, 68 more than the three
before. Tried, each run once at tt, and not taken:
- The fit's bias run (about 70 CPU-s alone) with a largest step of 7.5, 10, 20 or 50 ps in place of
  5 ps: ngspice stopped at 2 to 4 ns with "Timestep too small" on ref_in every time.
- The cold start with the model's step at 10 ps (logic bench's fixed fit, N = 14 and 18): 36.4 and
  50.0 CPU-s against 29.7 and 39.8 at 5 ps, and lock 100 ns earlier (1.674 against 1.774 us, 1.670
  against 1.766 us), so both dearer and a different figure.
- A ring run of the fit (band 21, 0.25 V) with its largest step at 4.5 or 6 ps in place of 3 ps: 3.06
  against 4.43 CPU-s at 6 ps, but periods 0.2% and 0.45% longer, which the tuning table would carry.
- A repeating pwl (r=) for the cold start's reference: the same lock events, 4% less CPU in one pair
  of runs side by side, too little to close the gap.

Not fixed; it stays open in the pending list's known gaps.

## Top of the range and a late ring

**Band 0 at ss barely cleared N = 18.** Band 0 at vpreset ran 4.601 GHz at ss against the search's keep
threshold of 4.5625 GHz (0.85%), and 4.269 GHz with every wire load doubled, so N = 18 would find no
band. The mux's four gates sit in the ring's path, and at 40 nm they took about a seventh of the period.
In ring runs at ss (band 0 at vpreset, one change at a time) the mux at 20 nm gave 5.254 GHz, the fine
switch at 12 fins 5.330, the main inverters at 20 nm 5.759, 8 fins 4.932 and the keepers at 20 nm
4.711. The mux at 20 nm was taken, because it leaves the stage, its tuning gain and its flicker noise
alone. The bands bench now reads +15.44% at ss, and +7.37% with the wire loads doubled.

**A late ring lost its injected edge.** The ring's last falling edge reached the mux half a period
before its would-be edge, so a ring 0.2 to 0.3 UI late put that edge within a few tens of picoseconds
of ref's rising edge. The line swallowed the short low pulse, and the clock stalled for a reference
cycle. No select timed from the ring can fix this, since its timing moves with the lateness. The fix
ends the late ring's last high phase at the mux before ref rises: the select counter takes a window,
pre, from the reference buffer, and delaying ref's rising edge makes room for it. Steps that failed
on the way, each in ring runs with injection and a held vctrl, N = 18:
- pre from an ideal source. A lead of 80 ps before ref_in passed up to 0.50 UI at ss, but leads of 30
  to 60 ps failed at ff at 0.41 UI and 100 to 120 ps failed there too. Both the cut high phase and the
  low phase before the injected edge must be about three stage delays long, which left a window of
  about ±5% for pre's head start at N = 18, 0.4 UI. A chain of inverters, whose delay moves by about 1.8 times
  from ss to ff, cannot stay in it.
- force set the select latch alone. The counter's clear then began only 10 ps before the late ring's
  last count edge, and count1 was left floating at 0.32 V, so the next cycle selected six periods
  early. force now holds the clear as well.
- A window that also waited on a tap of the line (stage 2 or 3). The tap's loads slowed the ring by
  about 1%, and from stage 2's crossing to the mux's fall took 50 ps at ss through the heavily loaded
  select lines, so the cut came too late at 0.34 UI.
- A ramp steered to a dump and a PMOS switch. With the bias's units held at the dump's level the PMOS
  switch hardly conducted at the start of the ramp, and pre's head start came out twice as long. The ramp now
  takes its current through a pass gate.
The ramp is charged by eight units of the bias's reference copy into an ideal capacitor, which track as
C_sc's charge does, and its capacitance is switched by the N bits as 18/N, since the window scales with
the period: 3.5 fF suited N = 18 and 4.5 fF N = 14 at ss, tt and ff.

**The bias run of the model's fit stopped on a time step.** With the new buffer, the fit's bias run (gear,
5 ps) stopped with "Timestep too small" at tt and ff, first at the ramp's edges and then at preset's
release, which fell in the same picoseconds as a falling edge of ref_in and the bias's clock phases.
The run now feeds the ramp's current into a diode, since the buffer only makes clk_ref there, and
releases preset a quarter period after a rising edge. Trap at 2 ps also ran, at 2.5 times the CPU.

**A supply step of -25 mV lost edges at ss, N = 18.** `make droop CORNER=ss N=18` (schematic, on
0cff077 with the droop folder per N) recovered from -15 mV, but after -25 mV the ring came 52 and 47
ps late, and then a reference cycle held 12 output periods and the next 17. A rerun with the counter's
nodes saved showed why: the step slows the ring by about 2.2%, so it reaches the mux about 90 ps (0.4
UI) late, and force cuts its last high phase while fb_p is high. The counter's clock then stays low and
count0 high, so bit 1's output stage kept driving count1 up with 2 fins against the 1 fin of its clear,
and count1 sat at 0.41 V until clear let go. The next cycle selected six periods early. The fix holds
the second stage of bits 1 to 4 high while clear is high (an inverter of clear and one PMOS a bit, six
devices), so no count output fights its clear. Rerun with DROOP_COMPARES=6, every reference cycle held
18 periods. The error that the detector sees stayed at +51 to +52 ps for six compares while the ring
came back by about 10 ps a cycle: with force cutting a ring more than about 60 ps late, the detector
sees the cut's edge, so its late side saturates near a quarter period, and recovery from a larger
error is slew-limited. With 20 compares after the step (on 55ed33d) the loop was back within 10 ps
for four compares after 12 at -25 mV and after 8 at -15 mV. The fix cost the inject bench some of its
late range at N = 18: tt passed up to 0.4043 UI and failed at 0.4553 with one ring period stretched
to 274.75 ps, and ff passed up to 0.4351 and failed at 0.4880 with the ring stopped after the
handover, where both had passed before the fix (0.4553 and 0.4880 on 7a5f903). Not looked into further.

**The inject bench over its CPU share.** The bench took 432.2, 438.6 and 450.7 CPU-s at tt, ss and ff
(on 7a5f903, three corners side by side with five other runs), against 180 a corner. Each N costs
about 24 CPU-s of ring runs for the band and the tuning curve and about 200 CPU-s for its nine
reference cycles at a 2 ps step. Tried on the N = 18 deck at ss, run by hand: a 4 ps step took 97.9
CPU-s and a 6 ps step 72.6, against 177.2 at 2 ps, but the ring ran about 1% slower, so each step's
lateness came out up to 0.08 UI larger, and the last step wrapped past half a period; the handover's
delay and pulses moved by under 0.5 ps. A sweep of four late starts instead of seven would save about
a fifth. Neither was taken: the bench stays at 2 ps and seven starts, and the gap stands in the
pending list.

Later, the sweep went to five late starts (0.1, 0.2, 0.3, 0.4 and 0.45 UI) at a 3 ps step, which
read every start 0.015 to 0.036 UI later than 2 ps at tt with the same verdicts (on 4762ec9). At ff
(-40 °C) 3 ps stops on a time step at the first reference edge, with trouble at ref_in, at both N,
so ff repeats the run at 2 ps. The sign-off run on 04c9c80 read 294.8, 278.5 and 405.9 CPU-s, still
over the share.

**lock_n's transistor cycles at a larger step.** At 4 ps the core's ring runs about 0.29% slower than
at 2 ps, so a start set from a 2 ps ring run landed far off (first error -21.206 to -9.776 ps at tt,
N = 14). The start's refining ring run is now made at the core's step. The first compare still came
0.55 to 6.02 ps early against that run (tt, ss and ff, N = 14 and 18), and their mean of 3.4 ps is
folded into the start. At ff the core stops on a time step at 3 and 4 ps (trap and gear, and with
every tolerance option tried) where ref and refb switch, so ff runs at 2.5 ps. A step that stalls
falls back to a finer one.

## Mirrors under mismatch

Figures here are from the schematic at tt on the five mismatch seeds of the mirror bench (amber,
birch, cedar, delta, ember; σ = 15 mV of threshold per transistor instance, every instance its own
draw). Runs of the pump alone take ibias from an ideal 7.13 µA source; `make mirrors_mm` runs the
bias block into the pump.

**Every copy hung on single devices.** The mirror bench's first run, on the design before this
section (5b996c8), spread the pump's current from 9.24 to 90.4 µA against 57.06 nominal (−83.82%),
ibias by +54.86%, the ramp's current by +36.07% and the trim's step by +318%; up and down parted by
up to −44.99%, and the switched-capacitor OTA's offset reached −32.01 mV. Every copy into the pump,
the ramp and the bleed DAC took one or three reference devices at low overdrive, so one draw moved
each loop quantity by tens of percent. `make loop CORNER=tt N=16 SEED=amber` on that design still
locked, with a static phase error of −22.048 ps, in 1857.7 CPU-s. Fix: the attempts below.

**Pump, attempt 1: repeated units in weak inversion.** Twelve and 24 slvt units on the two sides of
each copy, at a gm/Id of 14 to 16: the pump's current spread −12.8%, up and down −17.5 to +28.8%,
the trim's step −19.6 to +9%. In weak inversion every unit's offset moves its current by
gm/Id · σ, about 22%, so even 24 units a side leave about 6% per ratio. Not taken.

**Pump, attempt 2: more overdrive.** Sources at 650 nm and sinks at 2 µm, 16 and 32 units, near a
gm/Id of 10: −10.2% of pump current, up/down −20.1% on ember, trim step −30.5%. Sources in strong
inversion (gm/Id 7.5 at 1.2 µm) lost current at ss: at vctrl 0.45 V they gave 49.9 µA, 13% short,
because the source OTA cannot pull pgate under about 0.28 V. Fix: a follower under the source OTA,
which shifts its output down onto pgate, and the sources kept near gm/Id 10.

**Pump, attempt 3: 24 units a side, longer devices.** Sources at 1 µm and sinks at 3 µm, 24 units on
both sides of each copy, the follower: pump current 53.39 to 59.72 µA (−6.7%), up and down within
±4.5% on four seeds but −14.3% on ember, trim step −31.7% on amber. On ember the 24 reference-sink
units draw a mean of +8.4 mV, about 2.7 σ of a 24-unit mean, which alone takes −7.2%; the sources add
−3%, the source OTA's offset −3.1% and the sinks −2.8%. On amber the bleed DAC's diode group gave
−39% of full scale.

**Pump, attempt 4: source degeneration.** 60 mV across a resistor under each group of sources
brought ember to −11.2%, but at ss without mismatch up and down parted by −12.5% at 0.25 V and the
current fell 13% at 0.45 V, for want of headroom. Not taken.

**Pump as built.** Attempt 3 with 32 units in each bleed DAC diode: pump current −6.7%, trim step
−24.4% on amber (0.3337 ps) and −16.8% on delta. Without mismatch at ss, up/down read 59.22/58.77 µA
at 0.25 V, 57.85/57.66 at 0.35 and 55.85/55.81 at 0.45; ff stays at 57.2 µA. Up and down still part
by −14% on ember (pending list). They are two mirror ratios and two OTA offsets read through the
units' output conductance (about 0.2% a millivolt), and at the gm/Id of 9 to 10 that the headroom
allows each instance moves its current by 13 to 15%; 5% on five seeds would take about 200 units
a side, which the core's simulation time cannot carry (the 24-unit pump already took the three-cycle
lock deck from 72.9 to 91.0 CPU-s). Matching the up and down units against each other while the
pump idles, or swapping them from cycle to cycle, would remove the ratio itself; neither is built.

**Bias: the copies degenerated, not overdriven.** The bias's pump copy has to leave the pump's
input diode its level at ss, about 0.25 V under vdd, so its units cannot take the overdrive of
strong inversion. They run instead in weak inversion, 24 units of one fin on each side of the
reference and pump copies and 16 of four fins for the ramp, each group above a source resistor
that drops about 85 mV at tt. The resistor adds to the units' 1/gm, so a unit's offset moves its
current about three times less than without it, as a larger overdrive would. The seeds draw
threshold offsets only: the resistors' own mismatch is not simulated. The first sizing, with larger
resistors, left the pump's copy too little headroom at ss; the resistors were cut to keep about
4 kT/q (0.14 V) there, and the OTA's loads shortened to 700 nm so ota_mirror sits near gate. The OTA
holding the switched capacitor has 12 input units a side at 400 nm and six load units a side. On
the five seeds `make mirrors_mm` (de6c9bf) reads ibias +7.70% and the ramp's current +5.91% of
nominal, every bias moves by under 0.01% over its last reference cycles, the slowest settles with
τ = 104.8 ns, and the OTA's offset reaches +15.07 mV (amber), which the switched capacitor's
current follows through held.

**The 24-unit pump rang inside the loop.** `make loop` on de6c9bf (schematic, N = 16, five to seven
runs side by side) missed rows at every corner: at tt the injection errors swung between -11.04 and
+4.90 ps with a period of about seven compares and never settled (largest of the last 16 compares
11.035 ps against 10, 0.314 ps of start error left against 0.3); at ff 13.271 ps, 0.745 ps left and
the model off by 23.66%; at ss the errors settled but at -8.78 ps at the detector, static phase
error +7.658 ps and spur -30.06 dBc. `make loop CORNER=tt N=16 SEED=amber` swung the same way
(14.223 ps). The DC benches could not see it. The pump alone at tt with up and dn both on, ibias
ideal and vctrl stepped by 10 mV, rang by ±13 µA with a period of about 26 ns and no decay; with
pgate held by a source the sink side decayed, so the source side's loop was at fault. When the
follower went in under the source OTA, the Miller capacitor had moved from pgate to so_out, across
the OTA, which does not invert; and so_out's 200 fF stood against pgate's pole, about 200 source fins
of 1 µm behind a follower of 1.8 µA. Tried on the same step (schematic, tt unless named): the
capacitor back on pgate, still ringing ±0.6 to 0.8 µA after 120 ns; no Miller capacitor and 1 pF on
so_out, ±0.25 µA decaying slowly, the sink side ringing at 22 ns; four times the OTAs' and the
follower's tails, ringing again (±1.2 to 3.4 µA) and the ss offsets moved by 0.4 to 0.6 µA; 3 pF.
Fix: no Miller capacitor on the source side, 5 pF on so_out, and both OTAs reading vctrl through a
40 ns low-pass, since only vctrl's mean matters to them. A 4% step of ibias then settles in about
40 ns without ringing at tt and ff; at ss with vctrl at 0.25 V the sink side creeps back over about
100 ns with up to 1.4 µA (2.4%) left in between.

**The pump's steering gaps, once the units held their current.** After the fix above, `make loop`
on 290efa5 (schematic, N = 16) locked at every corner with N periods in every cycle, but missed rows
that it had met before: at tt (trim −13) a static phase error of +5.026 ps against 3, spur −33.80 dBc
and lock error 8.212 ps; at ss (trim −12) −10.17 ps at the detector, +9.051 ps, −28.53 dBc and
13.962 ps; at ff (trim −9) 0.331 ps of the start left against 0.3. Trim sweeps on the same commit at
two codes each (−16 and −3 at tt, −16 and 0 at ss), extrapolated, put the detector's zero near
code −22.6 at tt and −31 at ss, past the trim's end at −16. The pump
bench's zero-offset deck (the detector driving the pump into vctrl held at 0.35 V, trim 0, ibias
from an ideal source) read 611.8 aC of up charge a cycle at tt, 10.73 ps of pump current, against
360.2 aC (6.32 ps) with the pump of 41bc755 in its place, and 988.4 aC at ss. Cause: up's dump switch
took up and its vctrl switch upb, one inverter later, so at the start of each up pulse both switches
were off and at its end both were on; the dn side, whose vctrl switch takes dn, had it the other
way round. What the units push into their drain node through a gap goes to vctrl at the start of
an up pulse and to the dump node at the end of a dn pulse, so both gaps add up charge. The old
100 nm units fell out of saturation within the gap (the source node rose from 0.40 to 0.62 V and
the sink node fell to 0.05 V) and cut their own current, which hid the fault; the 1 µm and 3 µm
units keep their current through it and their nodes move by about 0.1 V. Fix: up's dump switch
takes upb through one more inverter, so on both sides the vctrl switch moves first on both edges,
and a dummy gate keeps the load that up drove. The same deck then read −59.4 aC (−1.04 ps) at tt
and 0.35 V, −86.7 and −35.1 aC at 0.25 and 0.45 V, −73.6, +109.8 and +270.0 aC at ss and −136.8,
−53.6 and +53.4 aC at ff. The other order, dn's vctrl switch on dnb through one more inverter, read
−16.5 aC at tt and 0.35 V but +248.1 and −169.2 aC at 0.25 and 0.45 V and +431.0 aC at ss and 0.25
V, so it was not taken. `make pump CORNER=tt` with the fix: −82.7 aC at zero offset and trim 0 with
the bias block feeding the pump, trim step 0.459 ps, arbiter offset −0.078 ps, 433.2 CPU-s.

**The OTAs' low-pass slowed the loop.** With the steering fixed (acbcfde, trims 5, -1 and 5),
`make loop N=16` (schematic) met the static phase error and spur rows at every corner, but its
injection errors settled more slowly than the model planned and kept a slow tail: τ 4.429, 4.741 and
4.236 compares at tt, ss and ff against the model's 4.105, 4.323 and 3.688, and at ff 0.394 ps of
the start was left over the read compares, against 0.3, so the bench failed there (the last seven
errors at ff fell by about 0.17 ps a compare, from -1.733 to -0.634 ps). `make loop CORNER=tt N=16
SEED=amber` failed the same way (0.333 ps left). The pump's effective current was not the cause:
the zero-offset deck with ref leading by 20, 50 and 100 ps read 51.5, 48.1 and 46.9 µA at ff against
49.4, 48.2 and 47.9 µA for the pump of 41bc755. Cause: the low-pass in front of the two OTAs (200 kΩ
and 200 fF) hung its capacitor on vctrl through the resistor, so for moves slower than 40 ns C_int
was about an eighth larger than for a compare's step; the loop's gain fell by as much, and the
doublet left a tail of about ten reference cycles. Fix: the OTAs read vctrl itself. The pump alone
(ibias ideal, up and dn both on, vctrl stepped by 10 mV) then settled within about 60 ns at ff
(-0.469 µA 5 ns after the step, under 0.04 µA from 60 ns on) and faster at ss (+0.491 µA 20 ns after the step and +0.002
60 ns after it, against +1.247 and +0.680 with the low-pass). Twice the OTAs' tails was tried on the same step and
rang at ff, with the low-pass (±0.05 µA after 250 ns) and without it (±0.8 µA, still ±0.08 µA 280 ns after the step),
so it was not taken.

**The transistors still settled slower than the lock run was planned for.** Without the low-pass
(5669943), `make loop N=16` met every row at tt (τ 4.275 against the model's 4.105, 0.2086 ps left),
but at ss and ff the transistors settled with τ 4.746 and 4.039 against 4.323 and 3.688, and the lock
run, planned at 1.1 times the model's τ, left 0.3005 and 0.314 ps of the start over the read compares
against 0.3. The pump's current over a pulse is a little under its operating point's (`make pump
CORNER=ff`: 46.93 µA from a lead and a lag of 200 ps against 48.28 up and 48.31 down at 0.35 V; at tt
54.85 against 56.98 and 56.99), and vctrl moved by 31.9 to 35.1 µV a picosecond of error at ff in
the lock run against 36.6 from the operating point and C_int; the rest of the difference was not
found. The model's pump stays fitted from operating points. Fix: the lock run is planned at 1.2
times the model's τ (two more compares at ss and ff). On a5b66a1 ss and ff then left 0.1976 and
0.1898 ps, with `model_error_pct` 9.04 and 8.58 against the row's 20.

**The model settles slower than the transistors from a slow start at ss, N = 18.** On 2937e1c,
`make loop CORNER=ss N=18` (start read 0.2916 UI fast) and `LOOP_START_UI=-0.25 make loop CORNER=ss
N=18` (read 0.2114 UI slow), schematic and model, band 4, trim -1, both lock with N periods in every
cycle: lock error 2.808 and 0.739 ps, static phase error -1.136 and -1.317 ps, spur -44.72 and -43.57
dBc, 0.1973 and 0.0175 ps of the start left. From the slow start the transistors' first errors fell
from +46.974 to +40.543 and then +28.182 ps (a ratio of 0.70 on the second compare, about 0.78 after),
so their fitted τ is 3.658 compares against the model's 4.516: `model_error_pct` 23.46, over the row's
20; from the fast start 8.93. The same slow start read 6.04% on 1fb5a30, before the pump's mirrors. The
cause is not found yet, and the run stands in the pending list.

**The loop bench over 25 CPU-minutes.** The 24-unit pump and bias took the loop bench from 1017.9
to 1101.6 CPU-s a corner (sign-off run on 04c9c80) to 1571.3 to 1760.8 (de6c9bf, five to seven runs
side by side). In a deck without a seed, repeated units with the same nets and sizes are now
merged into one device of their fins' sum before the run (the seeded decks keep every instance).
On the pump's operating-point deck at tt this took 12.7 s to 5.1 s and moved the pump's currents by
at most 0.02% (up 56.9996 against 56.9889 µA, dn 57.0047 against 57.0048), which BSIM-CMG's fin
scaling leaves.

## Start in the logic's order

**Preset's release stepped the bias and moved ref's edge.** While preset was high, two slvt switches
tied the reference branch's gate to held, a diode start that had replaced the OTA's slew from the rail
when its tail was 0.3 uA. With the 24-unit copies the diode put held at about 458 mV at ff against a vsc
of 367 mV, and the pump's bias ran at 4.895 uA against 6.004 uA once the OTA held it. When preset fell,
the OTA took gate over and first swung it up: the pump's bias dipped by 66% over the next two reference
cycles and took about ten to recover. The ramp's current, a copy on the same gate, went with it, and the
ramp sets ref's wait, so ref's edge came up to 181 ps later just as the loop closed. The benches never
saw it, because every lock run started with preset low and the bias in its released state. `make start
CORNER=ff` runs the core in the logic's order (bias after 241 cycles with preset high, the ring free at
vpreset in the searched band, inj_en, preset and cp_en two cycles later, trim 0). On a106f71 (schematic)
at N = 14, band 31, the ring left 0.4394 UI fast by the search was 207.7 ps (0.73 UI) early at the
second compare and still 18.5 ps early at the twelfth, and the lock error over the last 16 of 32
compares was 7.927 ps. At N = 16, band 25 (a 2 ps step after the 2.5 ps run stopped on a time step), it
was 211.1 ps early at the second compare and 24.9 ps at the eleventh, with a lock error of 9.822 ps.
Both passed the lock limit by little, and how far the ring is thrown depends on where its phase falls at
injection; runs at other phases were not made here. Fix: the switches are taken out, and the OTA holds
gate from enable on. Its 2.8 uA tail slews gate from the rail in about 100 ns. In a one-off run of the
bias with the reference buffer from enable (2 ps trap, not kept as a bench) the pump's bias overshot by
up to about 100% at ff and was within 0.05% of its final value after about 60 reference cycles at ff, 75
at tt and 80 at ss, well inside the 241 of the search, and it did not move when preset fell. On the same
start (`make start CORNER=ff` on the circuits of e02a4e2, schematic, 2.5 ps step) ref's edge moved by at
most +0.869 and +0.681 ps and the pump's bias by -1.021% at N = 14 and 16, and the lock errors were
1.914 and 1.949 ps. The pump's bias still moves by about 1% once the pump runs (-0.766% at the last
compares).

**The start bench's runs at ff stopped on a time step at 2.5 ps.** Three of six runs at ff (N = 15 and
17 on e02a4e2's circuits, N = 16 on a106f71) stopped with "Timestep too small" at ref_in, 69.7 to 121.5
ns into the run, and were repeated at 2 ps from the start, which took 3150.7 to 3758.2 CPU-s a run. Fix:
the bench runs at 2 ps alone at ff. Why ref_in stalls at ff was not looked into.
