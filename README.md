# gumleaf-mdll

gumleaf-mdll is a multiplying DLL that makes the 3.5 to 4.5 GHz general clock of a system on chip from a
250 MHz reference (N = 14 to 18), with a built-in frequency monitor. It is a pre-layout design on the
ASAP7 predictive FinFET models at 0.7 V (0.665 to 0.735 V) from -40 to 125 °C.

A four-stage pseudo-differential delay line is closed into a ring through a NAND injection mux. Once
every N output cycles the mux passes a clean reference edge in place of the ring's own, so the ring's
phase error never builds up for longer than a reference period. Each side of the line ends in a shared
squaring gate, whose sharp output feeds the mux, the PFD and the select counter, so the ring's slow edge
is crossed once. A gated PFD compares the edge the ring would have made with the reference edge, and a
current-steering charge pump integrates the error on a capacitor whose voltage, vctrl, trims the ring's
speed. The ring's range is cut into 32 overlapping bands by binary-weighted MOS capacitors behind FinFET
switches (the switched tuning of Kral, Behbahani and Abidi, "RF-CMOS Oscillators with Switched Tuning",
section "Switch-Selected Tuning & Results"), so vctrl only has to span one band by light current
starving. Extra fine-branch devices switched by the upper band bits keep the tuning gain nearly equal
in every band.

The pump current comes from a switched-capacitor reference clocked by the reference (I = C_sc · vdd/2 ·
f_ref), and the integrating capacitor is an ideal capacitor of the same kind, so the loop gain
I_cp/C_int does not move with the passives. The logic, mdll_ctrl, enables the bias, searches the band
at vpreset (0.53 of vdd, inside the fine range), closes the loop, trims the static phase offset by
successive approximation and a walk to the detector's flip, then tracks it, and counts the output
frequency. It raises lock only on measured conditions: the trim has found the flip across adjacent codes
and a 32-cycle count of the output reads 4N within one. Its registers are in doc/registers.md.

```
ref_in -> refbuf --ref/refb--------------------------> injmux --mux_p/n--> dline --ring_p/n--> sq --fb_p/n--+--> outbuf --> clk_out (20 fF)
             |                                          ^   ^              4 dlstage                       |
             |                                  sel/selb    '-----------------------------------------------+--> presc /8 --> mon_clk
             |                                          '------------- selcnt /N <--------------------------+
             +--ref--> pfd (gate) <--fb_p ---------------------------------------------------------------'
             |           | up/dn, early
             |           v
             |          cp --> lf (C_int, preset) --vctrl--> dline       band <-- mdll_ctrl
             +--clk_ref--> bias (switched-capacitor reference, vpreset) --> cp, lf
             +--clk_ref, early, mon_clk --> mdll_ctrl --> band, trim, inj_en, preset, cp_en, enb, rstb
```

## Results

Every figure below comes from one `signoff run signoff/mdll.toml` in `.ci/run` on a clean clone of commit
8f6862a, with HOME empty and nothing else running, at tt, ss and ff. Figures of the bands, divider,
inject, loop and lock_n benches come from the schematic (no layout exists), those of the model bench and
of lock_n's settling runs from the behavioural model fitted to the schematic blocks at each corner, and
those of the logic benches from the logic in Icarus or in co-simulation with the model. The loop runs at
N = 16 in the band the logic's search keeps at the corner, with the trim code the logic settles on
there (5, -1 and 5 at tt, ss and ff, the highest code below where early flips in the trim sweeps
below). lock_n runs at N = 14 and 18: its model settles from a quarter period of each sign, and its ten
transistor cycles start fast at N = 14 and slow at N = 18, at a 4 ps trap step at tt and ss and 2.5 ps at ff
(a larger step stops on a time step there), with the start asked of a ring run at the same step and 3.4 ps of
early arrival folded in, the mean by which the core's first compare came early against that ring run in lock_n runs at tt, ss and
ff on cbf77de (schematic). The inject bench runs the core with the loop
open. Rows of the specification that are not met or not built yet are in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band, slow end (GHz) | at most 3.4 | 2.6197 | 2.2015 | 2.9681 | bands (schematic) |
| Highest band, fast end (GHz) | at least 4.6 | 7.8354 | 5.9480 | 9.9044 | bands (schematic) |
| Band overlap (% of a step) | at least 20 | 746.00 | 819.85 | 661.64 | bands (schematic) |
| Band step with switches over ideal step | reported | 0.8064 | 0.7905 | 0.8311 | bands (schematic) |
| Band 0 at vpreset over N = 18's keep threshold, less one (%) | at least 10 (project row) | +53.49 | +15.44 | +97.79 | bands (schematic) |
| Prescaler divides right up to (GHz) | at least 4.6 | 5.70 | 4.90 | 5.50 | presc (schematic, top of its sweep) |
| Fastest frequency the band search visits (GHz) |  | 5.3456 | 4.6401 | 5.2152 | presc (schematic) |
| Select counter counts right up to (GHz) | at least 4.6 | 4.9 | 4.9 | 4.9 | selcnt (schematic, top of its sweep) |
| Fastest frequency at which injection starts (GHz) |  | 4.6418 | 4.6401 | 4.6609 | selcnt (schematic) |
| Select counter devices |  | 138 | 138 | 138 | selcnt (netlist) |
| Latest late start handed over to ref, N = 14 / 18 (UI) | at least 0.3 (project row) | 0.4409 / 0.4334 | 0.4433 / 0.4629 | 0.4442 / 0.4245 | inject (schematic, loop open) |
| First half-period after an early ring's injection, less a free one (ps) |  | +1.301 | -0.861 | +2.930 | inject (schematic) |
| Narrowest pulse on mux_p, early ring (ps) |  | 107.24 | 104.71 | 109.39 | inject (schematic) |
| Band and trim code of the lock run |  | 18 / 5 | 8 / -1 | 25 / 5 | loop (band from the search, trim from the sweeps) |
| Start error (UI) | at least 0.225 | 0.2875 | 0.2895 | 0.2900 | loop (schematic) |
| Largest injection error, last 16 compares (ps) | at most 10 | 1.866 | 2.624 | 3.570 | loop (schematic) |
| Static phase error at clk_out, signed (ps) | at most 3 in size | +0.548 | -0.955 | +1.956 | loop (schematic) |
| Start error left over the read compares (ps) | at most 0.3 | 0.1295 | 0.1976 | 0.1898 | loop (schematic) |
| Reference spur (dBc) | at most -35 | -54.03 | -47.23 | -42.28 | loop (schematic) |
| Power of the transistor blocks (mW) | at most 5 at tt | 0.3726 | 0.2953 | 0.5157 | loop (schematic) |
| Compares in the lock run |  | 31 | 32 | 28 | loop (set from the model before the run) |
| Settling time constant, transistors (compares) |  | 4.269 | 4.748 | 4.034 | loop (schematic) |
| Settling time constant, model (compares) |  | 4.103 | 4.318 | 3.688 | loop (model from the same start) |
| Model against transistors (%) | at most 20 | 3.87 | 9.04 | 8.58 | loop (model and schematic) |
| lock_n: band at N = 14 / 18 |  | 24 / 13 | 14 / 4 | 31 / 20 | lock_n (band from the search) |
| lock_n: model settled from a quarter period, worst of both signs (ps) | at most 10 | 3.388 / 3.421 | 1.106 / 1.165 | 3.343 / 3.327 | lock_n (model fitted at the corner) |
| lock_n: transistor start error, signed (UI) | about 0.05 | +0.0467 / -0.0384 | +0.0589 / -0.0380 | +0.0480 / -0.0437 | lock_n (schematic, fast at N = 14, slow at N = 18) |
| lock_n: first of ten errors, signed (ps) |  | -13.339 / +8.526 | -16.832 / +8.449 | -13.727 / +9.709 | lock_n (schematic) |
| lock_n: last of ten errors (ps) |  | -0.999 / +0.677 | -2.693 / +0.825 | -1.731 / +0.612 | lock_n (schematic) |
| lock_n: correction over ten cycles (%) | at least 10 | 92.51 / 92.06 | 84.00 / 90.24 | 87.39 / 93.70 | lock_n (schematic) |
| lock_n: cycles without N output periods | 0 | 0 / 0 | 0 / 0 | 0 / 0 | lock_n (schematic) |
| Bandwidth, N = 14 to 18, lock point and both drift ends (MHz) | 5 to 15 | 9.394 to 11.085 | 9.005 to 9.840 | 9.443 to 11.195 | model (model fitted to the schematic) |
| Loop gain g at the same 15 points |  | 0.210 to 0.243 | 0.203 to 0.219 | 0.211 to 0.245 | model (model fitted to the schematic) |
| Jitter peaking at N = 14 / 15 / 16 / 17 / 18 (dB) | at most 1 | 0.784 / 0.767 / 0.781 / 0.781 / 0.855 | 0.756 / 0.762 / 0.768 / 0.779 / 0.776 | 0.840 / 0.837 / 0.886 / 0.854 / 0.835 | model (at the point of largest g) |
| κ spread over 0.25 to 0.45 V, kept bands |  | 1.3980 | 1.4262 | 1.3888 | model (fit of the schematic ring) |
| Reset to lock at N = 14 / 15 / 16 / 17 / 18 (us) | at most 2 | 1.766 / 1.762 / 1.666 / 1.666 / 1.666 | 1.666 / 1.666 / 1.666 / 1.666 / 1.666 | 1.666 / 1.666 / 1.666 / 1.666 / 1.666 | model (model with mdll_ctrl) |
| Injection error where lock rises, N = 14 to 18 (ps) |  | -1.252 to -0.948 | -1.079 to -1.018 | -0.934 to -0.927 | model (model with mdll_ctrl) |
| Logic bench failed checks | 0 | 0 |  |  | logic (model with mdll_ctrl) |
| Logic bench listed misses |  | 1 |  |  | logic (model with mdll_ctrl) |
| Logic bench cases | at least 6 | 12 |  |  | logic (model with mdll_ctrl) |
| Monitor reading error (%) | at most 0.5 | 0.219 |  |  | monitor (Icarus) |
| Monitor cycles to flag a 2% error | at most 512 | 439 |  |  | monitor (Icarus) |
| Monitor false flags | 0 | 0 |  |  | monitor (Icarus) |
| Unknown outputs after reset | 0 | 0 |  |  | reset (Icarus) |
| Pump current over the five mismatch seeds, largest signed deviation (%) | within 15 (project row) | +8.52 |  |  | mirrors_mm (schematic, bias block into the pump) |
| Up against down over the seeds at 0.25, 0.35 and 0.45 V, largest signed (%) | within 5 (project row) | -14.05 |  |  | mirrors_mm (schematic) |
| Bias current into the pump over the seeds, largest signed deviation (%) | within 10 (plan) | +7.69 |  |  | mirrors_mm (schematic) |
| Ramp current over the seeds, largest signed deviation (%) | within 10 (plan) | +6.11 |  |  | mirrors_mm (schematic) |
| Trim step over the seeds, largest signed deviation (%) | within 25 (plan) | -24.48 |  |  | mirrors_mm (schematic) |
| Switched-capacitor OTA's offset over the seeds, largest (mV) |  | +15.07 |  |  | mirrors_mm (schematic) |
| Bias moves over its last reference cycles, largest (%) / slowest τ (ns) |  | +0.009 / 104.8 |  |  | mirrors_mm (schematic) |
| Seeds whose run failed | 0 | 0 |  |  | mirrors_mm (schematic) |

The cold start runs from the release of the logic's reset, with the model's bias off, to lock. Its
figure is the first reference edge at which lock is high and the model's injection error is inside the
lock row's 10 ps. In every run this was the reference edge at which lock rose (lock_flag and lock_time
read alike, the model's error there -1.252 to -0.927 ps). lock rises only when the
trim's walk has found the detector's flip across adjacent codes and a 32-cycle count of the output reads
4N within one, so the figure is the loop's own, not a sequence length. In 13 of the 15 runs lock rose
35 reference cycles after the successive approximation's last code (1.666 us); at tt, N = 14 and 15,
it rose 25 and 24 cycles later (1.766 and 1.762 us), with the trim's flip now near the middle of the
code (why the walk took longer there was not looked into). At ss N = 18 the search now keeps
band 4, where it ended in band 0 before the top of the range was raised (1.950 us then).

The logic bench runs twelve cases at a fixed model fitted at tt (refreshed from `behav::fit` at tt on
7a5f903's blocks, with the reference buffer's fitted delays and the cut of a late ring): cold starts at
N = 14, 16 and 18, a band just fast enough, no band fast enough, a ring held still until reset, a ring
that never starts, a reference step of +3% after lock, a reference step past what the kept bands reach
(ref_jump), a tracking trim driven to its end, a slow loop (the model's pump at half of tt's, and the
trim started 8 cycles after preset), and register access, which also writes N = 12 and 19 with start
set and checks that each write is refused whole, sets n_refused and starts nothing. Every case checks
that inj_en, preset and cp_en change only while clk_ref is low. The +3% step case, ref_step, expects lock
to be lost, but the model now hands over the late ring that the step leaves, and the loop follows the
step with lock held. Its one missed check is a listed miss: it is printed and counted in
`listed_misses`, not in `failures`, and it stands in the pending list. ref_jump steps the reference to
5% over the fastest that the kept bands reach at the pump's upper limit, and there lock is lost, the
sequence restarts and locks again in a faster band. Every other case passes. In the slow loop the
successive approximation ended one code below the flip and the walk went on to the code where cold_n16
locked, so a lock raised on a timer would have failed it.

The trim sweeps (`make trim` with `TRIM_CODES`, schematic, on the circuits of acbcfde, near lock, N =
16; three codes a corner, then two beside the flip) put early's flip between 5 and 6 at tt, -1 and 0
at ss and 5 and 6 at ff, so the loop and lock_n benches preset 5, -1 and 5. The pump's steering fix
of that commit (failure notes) moved the flip from -13, -12 and -9, near the trim's low end, to
within six codes of its middle. At the preset codes the static phase error at the output is +0.704,
-0.662 and +2.005 ps in the sweeps. The output's zero lies at code 2.01 at tt, 3.49 codes from the
flip, so the sweep's own check of one LSB fails there; at ss it lies at 0.82, 1.32 codes from the flip;
at ff the output's error rose from +1.082 to +2.145 ps over codes 0 to 6 without crossing zero, and
that sweep stops with an error (design review, R27 and R31). Each code's run took 756.6 to 907.6
CPU-s, with other runs beside them. The sweeps ran before the low-pass in front of the pump's OTAs
was taken out (5669943). After it, `TRIM_CODES="5 6" make trim CORNER=tt` on a5b66a1 read early in
none of the read compares at 5 and in all of them at 6 (static phase error +0.531 and +0.817 ps), and
the loop runs at ss and ff read early in none of theirs at -1 and 5.

The model bench runs N = 14 to 18 and, at each N, reads the bandwidth at the search's lock point and at
both ends of the drift that the design holds (the vctrl at which the ring runs N · f_ref, less and
plus the drift held). It measures peaking only at the point of largest g at each N and prints g at every
point. All are inside the specification's 5 to 15 MHz and 1 dB. The plan's aims are missed more widely
than before the ring's changes: bandwidth stays within 6 to 12 MHz, but peaking exceeds 0.8 dB at tt
for N = 18 (0.855 dB) and at ff for every N (0.835 to 0.886 dB), and g exceeds 0.20 at every corner
(up to 0.243 at tt, 0.219 at ss and 0.245 at ff, against 0.2223, 0.2000 and 0.2335 before). Why g rose
was not looked into here, and the pump current was not changed. This stands in the pending list.

The mirror bench (`make mirrors_mm`, in sign-off at tt, schematic, the bias block feeding the pump)
draws one threshold offset of 15 mV one sigma per transistor instance on five named seeds. Without
mismatch it reads 7.1052 uA into the pump, 19.0122 uA into the ramp, a pump current of 56.999 uA at
0.35 V and a trim step of 0.4415 ps. Over the seeds the pump's current lies between 54.3210 (delta) and
61.8547 uA (amber), +8.52% at most; ibias +7.69%, the ramp's current +6.11% and the trim's step
-24.48% (amber, 0.3334 ps); every bias moves by at most 0.009% over its last reference cycles and the
slowest settles with τ = 104.8 ns; the switched-capacitor OTA's offset reaches +15.07 mV; no seed's run
failed; 752.6 CPU-s. Up and down part by -14.05% on ember at 0.45 V (-13.29 and -13.16% at 0.25 and
0.35 V) and by at most +4.37% on the other four, against 5%: that row stands in the pending list after
four attempts (failure notes). On the seeds of the lowest and the highest pump current, `make loop
CORNER=tt N=16 SEED=delta` and `SEED=amber` on a5b66a1 (schematic, tt's preset trim of 5, run beside
other simulations) lock with N periods in every cycle: delta in band 19, lock error 1.899 ps, τ 4.472
compares against the model's 4.298, 1610.9 CPU-s; amber in band 18, lock error 4.505 ps, τ 3.980
against 3.725, 1454.8 CPU-s. Their static phase errors (+1.169 and +0.866 ps) are read at tt's code,
not at the one the logic would pick on that seed. `make model CORNER=tt SEED=amber` on 5669943 (model
fitted to the schematic blocks) reads bandwidth 9.835 to 11.888 MHz, g 0.219 to 0.258 and peaking at
most 0.895 dB; `SEED=delta` 9.094 to 10.530 MHz, g 0.204 to 0.233 and at most 0.801 dB.

The transistor blocks draw 0.3726 mW at tt while locked (loop bench, schematic). The bias block draws
47.886 uA at tt over the last ten of 140 reference cycles of the bias alone with the pump's input diode
as its load (`bias_supply_ua`, 51.018 uA at ss after 200 cycles and 46.090 uA at ff after 140, schematic,
the bias clocked by a PWL of the reference buffer's clk_ref edges), against 45.886 uA before its
copies were repeated and 26.819 uA before the ramp's eight units were added. That run feeds the ramp's current into a diode throughout; in the
core the ramp draws it only while the pass gate is on. Its reference branch and its copy into the pump
each carry C_sc · vdd/2 · f_ref, about 7.1 uA at tt by design; the model bench read 7.105 uA into the
pump at tt and a pump current of 56.988 uA up and 57.003 uA down.

The bias has no start assist. Its OTA holds the reference branch from enable, and the bias settles
within about 80 reference cycles of enb's fall at ss, inside the band search, so nothing in it moves
when preset falls (failure notes, Start in the logic's order). Until e02a4e2 two switches held the
reference branch as a diode while preset was high, and the release then dipped the pump's bias by 66%
and moved ref's edge by up to +181 ps at ff (design review, R47).

The start bench (`make start`) runs the whole core in the order that mdll_ctrl starts it. The bias first
runs alone for the 241 reference cycles from enb's fall to inj_en's rise in a cold start, with preset
high throughout, and its state starts the core's run. The core runs from reset with the ring free at
vpreset in the band the logic's search keeps. inj_en rises 100 ps after the first falling edge of
ref_in, preset falls and cp_en rises two reference cycles later, and the run ends with the 32 compares
of loop_settle, at trim 0, the code that the logic holds while the loop settles. The rows are the lock
error over the last 16 compares, the output count in every reference cycle from the first injection, and
the largest move of ref's delay after ref_in over the compares against the delay before the release
(within 5 ps either way). Those rows were written for sign-off at ff, N = 14 and 16, but they are not in
it: at ff the run needs a 2 ps step and took about 53 CPU-minutes on this machine, which, with the rest
of sign-off at this machine's speed, would take the run past CI's 120 minutes (pending list). The ring
starts as far ahead as the search leaves it, which the bench reads from the free ring's periods. Runs
outside sign-off on the circuits of e02a4e2 (schematic, a 4 ps trap step at tt and ss and 2.5 ps at ff,
repeated at 2 ps where 2.5 ps stopped on a time step, each beside up to seven other runs) locked at
every N tried, with N periods in every cycle:

| Corner, N | Band | Free ring ahead (UI) | First error (ps) | Lock error (ps) | Move of ref's edge (ps) | Pump bias moved (%) | CPU-s |
|---|---|---|---|---|---|---|---|
| tt, 14 | 24 | +0.3176 | -92.262 | 1.578 | +0.973 | -0.434 | 1332.6 |
| tt, 18 | 13 | +0.4960 | -110.431 | 1.207 | +0.589 | -0.429 | 1323.2 |
| ss, 14 | 14 | +0.2888 | -85.074 | 3.687 | +0.144 | -0.159 | 1278.6 |
| ss, 18 | 4 | +0.4908 | -111.646 | 4.841 | +0.251 | -0.153 | 1284.8 |
| ff, 14 | 31 | +0.4394 | -124.315 | 1.914 | +0.869 | -1.021 | 1811.6 |
| ff, 15 (2 ps) | 28 | +0.3530 | -93.348 | 1.329 | +0.922 | -1.022 | 3150.7 |
| ff, 16 | 25 | +0.5584 | -139.373 | 1.949 | +0.681 | -1.021 | 1793.7 |
| ff, 17 (2 ps) | 23 | +0.3939 | -92.803 | 0.953 | +0.814 | -1.022 | 3248.8 |
| ff, 18 | 20 | +0.6285 | -140.631 | 1.790 | +0.711 | -1.021 | 1941.5 |

The lock error at ss comes from the loop's slower settling there: at N = 18 the error was still 10.02 ps
at compare 13 and 0.69 ps at the last. At trim 0 the arbiter read early in every one of the last 16
compares at ss, where the trim's flip lies at -1. The pump's bias moves by up to 1% once the pump runs.
On a106f71, before the fix, the same bench at ff read ref's edge moved by +181.104 and +162.154 ps at N
= 14 and 16, the pump's bias dipped by 66%, and the lock errors were 7.927 and 9.822 ps (the second at 2
ps after a stall at 2.5 ps, 3758.2 CPU-s). `make loop CORNER=ff` on e02a4e2 (schematic, 1923.2 CPU-s
beside two other runs) read lock error 3.572 ps, static phase error +1.967 ps, spur -42.23 dBc and
`model_error_pct` 8.47, against 3.570, +1.956, -42.28 and 8.58 in the table above, whose loop also
starts from the released bias.

The late ring's handover (inject bench, loop open, schematic) passes at every start the sweep tries up
to 0.4409 and 0.4334 UI at tt (N = 14 and 18), 0.4433 and 0.4629 at ss and 0.4442 and 0.4245 at ff. The
sweep sets starts of 0.1, 0.2, 0.3, 0.4 and 0.45 UI, at a 3 ps step at tt and ss and 2 ps at ff, where 3 ps
stops on a time step at the first reference edge. At tt, on 4762ec9, 3 ps read every start 0.015 to 0.036
UI later than 2 ps, with the same verdict at every start.
A finer sweep at ff, N = 14 (`INJECT_SWEEP="0.1 0.2 0.3 0.4 0.42 0.44 0.46" make inject CORNER=ff
N=14`, on 55ed33d, schematic) passed every start up to 0.4442 UI. Only at tt, N = 18 does a start of the sweep fail
(0.45 set, read 0.4842, a stretched ring period); in the run on 1fb5a30, before the sweep's change, 0.4880
failed at ff, N = 18, and both had passed before the select counter's clear was made firm (failure notes). The measured lateness
of each start comes from the ring's own periods and moves by up to 0.05 UI from the set one. `make loop
CORNER=ss N=17 LOOP_START_UI=-0.25` on 7a5f903 (schematic and model, band 6, trim -12) locks from a
start 0.2056 UI slow with 17 periods in every cycle: τ 4.143 compares against the model's 4.431,
`model_error_pct` 6.94, static phase error -0.711 ps, 1074.3 CPU-s. At ss, N = 18, the corner and
N nearest the top of the range, both signs were run on 1fb5a30 (schematic and model, band 4, trim
-12, two runs side by side with others): `make loop CORNER=ss N=18` from a start 0.2867 UI fast locks
with τ 4.291 against 4.247, `model_error_pct` 1.04, lock error 2.827 ps, static phase error -0.772 ps
(1527.7 CPU-s); `make loop CORNER=ss N=18 LOOP_START_UI=-0.25` reads its start as 0.2035 UI slow,
since the detector sees the cut's edge for a ring that late, and locks with 18 periods in every cycle,
τ 4.159 against 4.410, `model_error_pct` 6.04, lock error 0.947 ps, static phase error -0.871 ps
(1588.1 CPU-s). The supply steps after lock (`make
droop CORNER=ss`, schematic, 20 compares after the step) are in the design review's R40 row. On 2937e1c, with the repeated pump, both signs were run again at ss, N = 18 (schematic and model, band 4,
trim -1, beside a sign-off run): `make loop CORNER=ss N=18` from 0.2916 UI fast locks with N periods in
every cycle, lock error 2.808 ps, static phase error -1.136 ps, spur -44.72 dBc, 0.1973 ps left,
`model_error_pct` 8.93 (1522.7 CPU-s); `LOOP_START_UI=-0.25` (read 0.2114 UI slow) locks with N periods
in every cycle, lock error 0.739 ps, static phase error -1.317 ps, spur -43.57 dBc, 0.0175 ps left, but
`model_error_pct` 23.46, over the row's 20 (1626.6 CPU-s; pending list, failure notes).

CPU seconds of each bench in that sign-off run (lock_n at N = 14 + 18), with the benches side by side on
the 8-core machine:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 1119.3 | 1198.9 | 1070.6 |
| lock_n | 289.2 + 309.8 | 309.5 + 313.2 | 443.6 + 439.4 |
| model | 518.2 | 437.8 | 525.4 |
| bands | 214.2 | 232.4 | 352.6 |
| inject | 313.0 | 320.8 | 450.1 |
| selcnt | 111.1 | 108.4 | 110.3 |
| presc | 29.8 | 37.1 | 22.7 |
| mirrors_mm | 752.6 |  |  |
| logic | 489.2 |  |  |
| monitor | 19.2 |  |  |
| reset | 0.3 |  |  |

The benches add up to 10538.7 CPU-s, 175.6 CPU-minutes, within the 250 set as the sum of the benches'
`cpu_s`. The planted faults rerun the model bench at three corners (cp_mirror: 550.0, 491.7 and 515.6
CPU-s at tt, ss and ff), the logic bench once more (band_search, 459.0) and the presc bench at three
corners (presc_reset, 34.3, 37.5 and 21.7): 2109.8 CPU-s more, 210.8 CPU-minutes in all. The whole
`.ci/run` took 42.2 minutes on the 8-core machine (25.0 for the spec rows, 16.8 for the faults), within
the 60 set for it but over the specification's 30-minute aim (pending list). The largest bench is the
loop bench at ss, 20.0 CPU-minutes, under the 25 a corner. Against the run on 04c9c80 (157.1 and 192.1
CPU-minutes, 40.9 minutes) the mirror bench adds 752.6 CPU-s, and the loop bench 63 to 101 CPU-s a
corner, for the longer lock runs and the 24-unit pump and bias, which a deck without a seed merges
into one device a group (failure notes). The runs with a seed keep every instance and are not in
sign-off: `make loop CORNER=tt N=16 SEED=delta` took 1610.9 CPU-s beside other runs.

What cut the CPU from the run on 1fb5a30 (262.8 CPU-minutes with the faults, 55.6 minutes): the bias's
settling run, which every transistor lock run and every model fit starts from, clocks the bias with a
PWL of the reference buffer's clk_ref edges (measured in a one-period run) instead of the buffer itself
and takes gear steps up to 50 ps with short steps forced around each clock edge, 3.6 to 3.8 times less
CPU for the same state (nodes within 14 uV, ibias within 0.003%); the loop bench settles the bias over
140 cycles at tt and ff, as lock_n does; lock_n's ten transistor cycles run at 4 ps (2.5 at ff); the
model bench's behavioural runs use a serial OpenMP preload and one bridge a logic net, its cold starts
stop 8 cycles after lock, and two block runs of the fit are shorter; the inject sweep runs five late
starts instead of seven at 3 ps; and the logic bench runs four cases at once. The bands bench costs more at ff than at tt because at -40 °C about a third of its
ring runs stall their first step on a singular internal node of a MOS capacitor or a long control
device and are repeated at 2 ps.

![vctrl during lock at tt](doc/lock_tt.png)

The plot shows vctrl through a tt lock run of the first cut (commit 08328e3, trim -16, before the
switched-capacitor reference), so it is not this design's transient. It is generated by
`scripts/plot_lock.py` from the loop bench's waveform table (`python3 scripts/plot_lock.py TABLE
doc/lock_tt.png TITLE`, with numpy and matplotlib from PyPI). The steps are the pump's corrections at
each compare, and the small sawtooth once locked is the trim's bleed current.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice (with OSDI and its d_cosim headers), OpenVAF, Icarus Verilog (with iverilog-vpi), Yosys, gcc, Tcl and the ASAP7 kit under `$PDK_ROOT`. The last line of a `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
the pending list, `signoff/pending`, which also lists every part of the specification not built yet.

| Command | What it does |
|---|---|
| `make loop CORNER=tt N=16` | the whole transistor loop in the band the logic's search keeps, from a preset trim and a quarter-period start error, run until the model's settling leaves under 0.3 ps |
| `make lock_n CORNER=tt N=14` | the lock at N = 14 or 18: the model fitted at `CORNER` settling from a quarter period fast and slow, and ten reference cycles of the whole transistor core from 0.05 UI off (fast at N = 14, slow at N = 18) |
| `make bands CORNER=ff` | every band at both ends of the fine range |
| `make kappa CORNER=ss` | the tuning gain in 50 mV steps from 0.25 to 0.45 V at the bands the search keeps for N = 14 to 18, and its spread |
| `make presc`, `make selcnt` | the dividers up to 5% past the fastest frequency the search or injection reaches at `CORNER` |
| `make trim CORNER=tt` | the whole loop over several trim codes: output error, PFD error and the arbiter's decision |
| `make drift CORNER=tt` | the ring's drift gains at the kept band and the fine range left on both sides (`SIGNOFF_N=14 make drift` for another N) |
| `make model CORNER=tt` | the behavioural model fitted to the blocks at `CORNER`: bandwidth, peaking and cold start |
| `make monitor N=14`, `make reset`, `make logic` | the logic benches: frequency monitor and reset in Icarus, and mdll_ctrl in co-simulation around the model |
| `make check` | unit tests of the measurement code and the circuit rules, and a synthesis check of the logic |
| `make test` | the unit tests, then `signoff run signoff/mdll.toml` whole (what CI runs) |
| `make inject CORNER=ss` | a ring made slower in steps, with the loop open, in the band the search keeps at N = 14 and 18 (`N=17` for one other N): the latest start after ref whose edge is still handed over to ref, and the first half-period after an early ring's injection |
| `make powerup`, `skew`, `lf`, `pump` | the runs for the design review findings, at `CORNER`; `make review` runs them and `make inject` at tt, ss and ff |
| `make droop CORNER=ss N=16` | the whole transistor loop from 0.02 of a period, settled as the model of the same start plans, then vdd stepped by -15 and by -25 mV in 0.5 ns (`DROOP_MV` for others, one run each) and run for 20 compares (`DROOP_COMPARES`): the largest error after the step, the compares until it stays within 10 ps, and the reference cycles without N output periods |
| `make mirrors_mm` | the bias's currents into the pump and the ramp with their settling, the OTA's offset, the pump's up and dn at 0.25, 0.35 and 0.45 V and the trim's full scale and mean step, at tt without mismatch and on each of the five mismatch seeds, and their spread |
| `SEED=amber` on any target | runs the bench with the threshold offsets of one of the five mismatch seeds (amber, birch, cedar, delta, ember) |
| `make start CORNER=ff N=14` | the whole transistor core in the logic's own start order, from the bias after the cold start's 241 cycles with preset high and the ring free at vpreset in the searched band, through injection and preset's release, for the 32 compares of the loop's settling at trim 0 (`START_COMPARES`, `START_STEP` for others) |
| `make enable CORNER=tt` | the whole transistor core with cp_en released at a compare's reference edge and 20 ps either side (`ENABLE_OFFSETS` for others): up and dn widths and the vctrl step |

`make loop` and `make check` install what they need on a fresh machine (`scripts/setup.sh`), and
`.ci/run` does the same before `make test`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block; dline.sp and mdll_core.sp only connect leaves |
| scripts/ | Tcl benches, the simulation helpers (sim.tcl), the measurement code (measure.tcl), the model's fit (behav.tcl) and the co-simulation (cosim.tcl) |
| model/ | the behavioural model: Verilog-A delay stage and tuning table for OpenVAF, and mdll_model.sp with XSPICE logic |
| rtl/ | mdll_ctrl in SystemVerilog, one module a file |
| tb/ | Icarus testbenches of the monitor, reset, trim and bleed decode, the co-simulation wrapper and our d_cosim bridge for Icarus |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests (tests/run.tcl), their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table and the failure notes |
