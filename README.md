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
18e230f, with HOME empty, at tt, ss and ff. Figures of the bands, divider and loop benches come from the
schematic (no layout exists), those of the model bench from the behavioural model fitted to the schematic
blocks at each corner, and those of the logic benches from the logic in Icarus or in co-simulation with the
model. The loop runs at N = 16 in the band the logic's search keeps at the corner, with the trim code
the logic's search settles on there (-13, -12 and -9 at tt, ss and ff, the highest code below where
early flips in the trim sweeps). Rows of the specification that are not met or not built yet are in
`signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band, slow end (GHz) | at most 3.4 | 2.4860 | 2.0651 | 2.8402 | bands (schematic) |
| Highest band, fast end (GHz) | at least 4.6 | 6.8513 | 5.1358 | 8.7476 | bands (schematic) |
| Band overlap (% of a step) | at least 20 | 727.68 | 800.02 | 638.65 | bands (schematic) |
| Band step with switches over ideal step | reported | 0.8143 | 0.7996 | 0.8367 | bands (schematic) |
| Prescaler divides right up to (GHz) | at least 4.6 | 5.10 | 4.90 | 5.10 | presc (schematic, top of its sweep) |
| Fastest frequency the band search visits (GHz) |  | 4.8446 | 4.6013 | 4.8465 | presc (schematic) |
| Select counter counts right up to (GHz) | at least 4.6 | 4.9 | 4.9 | 4.9 | selcnt (schematic, top of its sweep) |
| Fastest frequency at which injection starts (GHz) |  | 4.6061 | 4.6013 | 4.6184 | selcnt (schematic) |
| Band and trim code of the lock run |  | 14 / -13 | 4 / -12 | 23 / -9 | loop (band from the search, trim preset) |
| Start error (UI) | at least 0.225 | 0.2767 | 0.2855 | 0.2822 | loop (schematic) |
| Largest injection error, last 16 compares (ps) | at most 10 | 2.858 | 2.325 | 4.148 | loop (schematic) |
| Static phase error at clk_out, signed (ps) | at most 3 in size | +0.485 | -1.152 | +1.629 | loop (schematic) |
| Start error left over the read compares (ps) | at most 0.3 | 0.1691 | 0.1958 | 0.2468 | loop (schematic) |
| Reference spur (dBc) | at most -35 | -55.34 | -44.37 | -44.08 | loop (schematic) |
| Power of the transistor blocks (mW) | at most 5 at tt | 0.3436 | 0.2722 | 0.4905 | loop (schematic) |
| Compares in the lock run |  | 29 | 32 | 27 | loop (set from the model before the run) |
| Settling time constant, transistors (compares) |  | 4.155 | 4.744 | 4.063 | loop (schematic) |
| Settling time constant, model (compares) |  | 4.218 | 4.705 | 3.833 | loop (model from the same start) |
| Model against transistors (%) | at most 20 | 1.52 | 0.83 | 5.66 | loop (model and schematic) |
| Bandwidth, N = 14 to 18, lock point and both drift ends (MHz) | 5 to 15 | 8.582 to 10.002 | 7.616 to 8.878 | 8.958 to 10.580 | model (model fitted to the schematic) |
| Loop gain g at the same 15 points |  | 0.1940 to 0.2223 | 0.1742 to 0.2000 | 0.2016 to 0.2335 | model (model fitted to the schematic) |
| Jitter peaking at N = 14 / 15 / 16 / 17 / 18 (dB) | at most 1 | 0.710 / 0.726 / 0.787 / 0.777 / 0.772 | 0.679 / 0.708 / 0.685 / 0.705 / 0.670 | 0.765 / 0.807 / 0.801 / 0.790 / 0.817 | model (at the point of largest g) |
| κ spread over 0.25 to 0.45 V, kept bands |  | 1.4260 | 1.7459 | 1.3587 | model (fit of the schematic ring) |
| Reset to lock at N = 14 / 15 / 16 / 17 / 18 (us) | at most 2 | 1.774 / 1.674 / 1.670 / 1.670 / 1.766 | 1.678 / 1.674 / 1.674 / 1.674 / 1.950 | 1.674 / 1.678 / 1.670 / 1.670 / 1.670 | model (model with mdll_ctrl) |
| Injection error where lock rises, N = 14 to 18 (ps) |  | -1.232 to -0.910 | -0.899 to -0.888 | -0.935 to -0.913 | model (model with mdll_ctrl) |
| Logic bench failed checks | 0 | 0 |  |  | logic (model with mdll_ctrl) |
| Logic bench cases | at least 6 | 11 |  |  | logic (model with mdll_ctrl) |
| Monitor reading error (%) | at most 0.5 | 0.219 |  |  | monitor (Icarus) |
| Monitor cycles to flag a 2% error | at most 512 | 439 |  |  | monitor (Icarus) |
| Monitor false flags | 0 | 0 |  |  | monitor (Icarus) |
| Unknown outputs after reset | 0 | 0 |  |  | reset (Icarus) |

The cold start runs from the release of the logic's reset, with the model's bias off, to lock. Its
figure is the first reference edge at which lock is high and the model's injection error is inside the
lock row's 10 ps, which in every run was the edge after lock rose (4 ns later). lock rises only when the
trim's walk has found the detector's flip across adjacent codes and a 32-cycle count of the output reads
4N within one, so the figure is the loop's own, not a sequence length. In 13 of the 15 runs lock rose
35 reference cycles after the successive approximation's last code. At tt N = 14 and 18 the walk stepped
from 0 to +1 and back to 0 first, 24 cycles more (1.774 and 1.766 us); at ss N = 18 the search ended in
band 0, whose confirming count adds 69 cycles before the trim starts (1.950 us, 50 ns inside the
limit).

The logic bench runs eleven cases at a fixed model fitted at tt: cold starts at N = 14, 16 and 18, a
band just fast enough, no band fast enough, a ring held still until reset, a ring that never starts, a
reference step of +3% after lock, a tracking trim driven to its end, a slow loop (the model's pump at
half of tt's, and the trim started 8 cycles after preset), and register access, which also writes N =
12 and 19 with start set and checks that each write is refused whole, sets n_refused and starts nothing.
Every case checks that inj_en, preset and cp_en change only while clk_ref is low. Every case passes. In
the slow loop the successive approximation ended one code below the flip and the walk went on to the
code where cold_n16 locked, so a lock raised on a timer would have failed it. The trim sweeps (`make
trim`, schematic, on c03d0b0, near lock) put early's flip between -13 and -12 at tt, -12 and -11 at ss
and -9 and -8 at ff, and the output's zero at -13.93, -9.48 and below -12. At the code where the logic
settles, the static phase error at the output is +0.444, -1.170 and +1.498 ps in those sweeps. The zero
lies 1.43, 2.02 and over 3.5 codes from the flip, and the 1 ps aim at the logic's code is met at tt only
(design review, R27 and R31).

The model bench runs N = 14 to 18 and, at each N, reads the bandwidth at the search's lock point and at
both ends of the drift that the design holds (the vctrl at which the ring runs N · f_ref, less and
plus the drift held). It measures peaking only at the point of largest g at each N and prints g at every
point. The plan's aims of 6 to 12 MHz and at most 0.8 dB of peaking hold except for the peaking at ff
at N = 15, 16 and 18 (0.807, 0.801 and 0.817 dB); its aim of g within 0.14 to 0.20 is missed at tt
(up to 0.2223) and ff (up to 0.2335). All are inside the specification's 5 to 15 MHz and 1 dB.

The transistor blocks draw 0.3436 mW at tt while locked. The bias block draws 26.819 uA (18.8 uW) at tt
over the last ten of 200 reference cycles of the bias alone with the pump's input diode as its load
(`bias_supply_ua`, 27.560 and 27.903 uA at ss and ff, schematic). Its reference branch and its copy into
the pump each carry C_sc · vdd/2 · f_ref, about 7.1 uA at tt by design; the model bench read 7.134 uA
into the pump at tt and a pump current of 57.05 uA up and 57.11 uA down.

CPU seconds of each bench in that sign-off run, with the benches side by side on an 8-core machine:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 1009.3 | 1088.8 | 982.4 |
| bands | 228.3 | 227.7 | 343.6 |
| presc | 33.6 | 51.3 | 23.0 |
| selcnt | 100.5 | 113.6 | 101.8 |
| model | 570.7 | 515.4 | 559.6 |
| monitor | 21.4 |  |  |
| reset | 0.3 |  |  |
| logic | 441.2 |  |  |

The benches add up to 6412.5 CPU-s (106.9 CPU-minutes), and the planted faults, which rerun the model
bench at three corners (530.8, 484.2 and 528.1 CPU-s at tt, ss and ff) and the logic bench once more
(409.5 CPU-s), add 1952.6 CPU-s: 139.4 CPU-minutes in all, within the 145 set for this round and the
160 budget. The loop bench is the largest, 16.4 to 18.1 CPU-minutes a corner against 25; the logic
bench took 7.4 CPU-minutes against its 8. The model bench took 9.51 and 9.33 CPU-minutes at tt and ff,
over the 9 a corner set for it (8.59 at ss): its five cold starts, one for each N, take about 171 CPU-s
a corner, and the cuts tried so far changed its figures or failed to run (failure notes, "Model bench
over its CPU share"). The bands bench costs more at ff than at tt because at -40 °C about a third of
its ring runs stall their first step on a singular internal node of a MOS capacitor or a long control
device and are repeated at 2 ps. An earlier sign-off run of the same commit, with a loop bench run
beside it, read every figure above alike but 8 to 31% more CPU seconds for each ngspice bench, so these
shares move with the machine's load.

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
