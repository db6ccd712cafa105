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
successive approximation and then tracks it, watches lock and counts the output frequency. Its
registers are in doc/registers.md.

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
0e119ee, with HOME empty, at tt, ss and ff. Figures of the bands, divider and loop benches come from the
schematic (no layout exists), those of the model bench from the behavioural model fitted to the schematic
blocks at each corner, and those of the logic benches from the logic in Icarus or in co-simulation with the
model. The loop runs at N = 16 in the band the logic's search keeps at the corner, with the trim code
the logic's search settles on there (-13, -12 and -9 at tt, ss and ff, the highest code below where
early flips in the trim sweeps). Rows of the specification that are not met or not built yet are in
`signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band, slow end (GHz) | at most 3.4 | 2.5539 | 2.1426 | 2.8883 | bands (schematic) |
| Highest band, fast end (GHz) | at least 4.6 | 6.9703 | 5.2284 | 8.8271 | bands (schematic) |
| Band overlap (% of a step) | at least 20 | 438.71 | 357.89 | 476.74 | bands (schematic) |
| Band step with switches over ideal step | reported | 0.8144 | 0.8007 | 0.8376 | bands (schematic) |
| Prescaler divides right up to (GHz) | at least 4.6 | 5.30 | 4.90 | 5.20 | presc (schematic, top of its sweep) |
| Fastest frequency the band search visits (GHz) |  | 5.0326 | 4.6345 | 4.8814 | presc (schematic) |
| Select counter counts right up to (GHz) | at least 4.6 | 4.9 | 4.9 | 4.9 | selcnt (schematic, top of its sweep) |
| Fastest frequency at which injection starts (GHz) |  | 4.6588 | 4.6345 | 4.6457 | selcnt (schematic) |
| Start error (UI) | at least 0.225 | 0.2742 | 0.2887 | 0.2674 | loop (schematic) |
| Largest injection error, last 16 compares (ps) | at most 10 | 1.023 | 5.648 | 0.781 | loop (schematic) |
| Static phase error at clk_out, signed (ps) | at most 3 in size | 0.000 | 1.082 | 1.710 | loop (schematic, trim -7) |
| Reference spur (dBc) | at most -35 | -65.80 | -49.94 | -43.41 | loop (schematic) |
| Power of the transistor blocks (mW) | at most 5 at tt | 0.3595 | 0.2677 | 0.5072 | loop (schematic) |
| Settling time constant, transistors (compares) |  | 6.190 | 10.098 | 4.730 | loop (schematic) |
| Settling time constant, model (compares) |  | 5.735 | 10.511 | 4.122 | loop (model from the same start) |
| Model against transistors (%) | at most 20 | 7.35 | 4.09 | 12.84 | loop (model and schematic) |
| Bandwidth at N = 14 / 16 / 18 (MHz) | 5 to 15 | 8.388 / 8.813 / 8.371 | 6.231 / 5.913 / 5.533 | 9.812 / 10.119 / 10.154 | model (model fitted to the schematic) |
| Jitter peaking at N = 14 / 16 / 18 (dB) | at most 1 | 0.665 / 0.695 / 0.661 | 0.534 / 0.494 / 0.462 | 0.767 / 0.784 / 0.789 | model (model fitted to the schematic) |
| Reset to lock at N = 14 / 16 / 18 (us) | at most 2 | 1.634 / 1.630 / 1.630 | 1.634 / 1.634 / 1.634 | 1.638 / 1.630 / 1.630 | model (model with mdll_ctrl) |
| Logic bench failed checks | 0 | 0 |  |  | logic (model with mdll_ctrl) |
| Logic bench cases | at least 6 | 10 |  |  | logic (model with mdll_ctrl) |
| Monitor reading error (%) | at most 0.5 | 0.219 |  |  | monitor (Icarus) |
| Monitor cycles to flag a 2% error | at most 512 | 439 |  |  | monitor (Icarus) |
| Monitor false flags | 0 | 0 |  |  | monitor (Icarus) |
| Unknown outputs after reset | 0 | 0 |  |  | reset (Icarus) |

The logic bench runs ten cases at a fixed model fitted at tt: cold starts at N = 14, 16 and 18, a band
just fast enough, no band fast enough, a ring held still until reset, a ring that never starts, a
reference step of +3% after lock, a tracking trim driven to its end, and register access. Every case
passes. The trim sweeps (`make trim`, schematic, on c03d0b0, near lock) put early's flip between -13
and -12 at tt, -12 and -11 at ss and -9 and -8 at ff, and the output's zero at -13.93, -9.48 and below
-12. At the code where the logic settles, the static phase error at the output is +0.444, -1.170 and
+1.498 ps. The zero lies 1.43, 2.02 and over 3.5 codes from the flip, and the 1 ps aim at the
logic's code is met at tt only (design review, R27 and R31).

The transistor blocks draw 0.3595 mW at tt while locked. The bias block draws 29.678 uA (20.8 uW) at tt
over the last ten of 160 reference cycles of the bias alone with the pump's diode as its load
(schematic; the loop bench's `bias_supply_ua` in the sign-off run on 0e119ee named above). Of that, the switched-capacitor
reference takes about 14 uA (10 uW): its reference branch carries C_sc · vdd/2 · f_ref, about 8.8 uA,
and its OTA, level divider and clock phases the rest. This split comes from the design currents, not
from a separate measurement. The remainder goes to the beta multiplier for the OTA, the vpreset divider
and the 8.6 uA copy into the pump.

CPU seconds of each bench in the sign-off run of `.ci/run` on a clean clone of 0e119ee (empty HOME),
with the benches side by side on an 8-core machine:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 1444.7 | 1424.4 | 1453.9 |
| bands | 210.4 | 210.6 | 451.2 |
| presc | 31.5 | 38.3 | 24.3 |
| selcnt | 91.6 | 97.2 | 91.7 |
| model | 276.5 | 277.5 | 303.1 |
| monitor | 16.9 |  |  |
| reset | 0.2 |  |  |
| logic | 291.1 |  |  |

The benches add up to 6735.1 CPU-s (112.3 CPU-minutes), and the planted faults, which rerun the model
bench at three corners (287.8, 285.0 and 315.9 CPU-s) and the logic bench once more (325.8 CPU-s), add
1214.5 CPU-s (20.2 CPU-minutes): 132.5 CPU-minutes in all, within the 160 budget. The loop bench is the
largest, 23.7 to 24.2 CPU-minutes a corner against its 25, and its lock run is 40 reference cycles of the
whole core (848 devices) at a 2 ps step. Run alone on the same machine at tt, the loop bench took 1364.6
CPU-s (same circuits and figures). Two later sign-off runs of the same circuits read up to 1464.9 and
1612.0 CPU-s a corner for the loop bench (3f75947 and e6cc166, 131.2 and 144.7 CPU-minutes in all), the
second over 25 CPU-minutes at tt and ff, so the loop bench stands at the edge of its budget (pending
ci_budget). The same sign-off run on 0e119ee printed the bias block's supply current as
`bias_supply_ua`: 29.678, 29.899 and 30.386 uA at tt, ss and ff (schematic).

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
| `make bands CORNER=ff` | every band at both ends of the fine range |
| `make kappa CORNER=ss` | the tuning gain in 50 mV steps from 0.25 to 0.45 V at the bands the search keeps for N = 14 to 18, and its spread |
| `make presc`, `make selcnt` | the dividers up to 5% past the fastest frequency the search or injection reaches at `CORNER` |
| `make trim CORNER=tt` | the whole loop over several trim codes: output error, PFD error and the arbiter's decision |
| `make drift CORNER=tt` | the ring's drift gains at the kept band and the fine range left on both sides (`SIGNOFF_N=14 make drift` for another N) |
| `make model CORNER=tt` | the behavioural model fitted to the blocks at `CORNER`: bandwidth, peaking and cold start |
| `make monitor N=14`, `make reset`, `make logic` | the logic benches: frequency monitor and reset in Icarus, and mdll_ctrl in co-simulation around the model |
| `make check` | unit tests of the measurement code and the circuit rules, and a synthesis check of the logic |
| `make test` | the unit tests, then `signoff run signoff/mdll.toml` whole (what CI runs) |
| `make inject`, `powerup`, `skew`, `lf`, `pump` | the runs for the design review findings, at `CORNER`; `make review` runs them at tt, ss and ff |

`make loop` and `make check` install what they need on a fresh machine (`scripts/setup.sh`), and
`.ci/run` does the same before `make test`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block; dline.sp and mdll_core.sp only connect leaves |
| scripts/ | Tcl benches, the simulation helpers (sim.tcl), the measurement code (measure.tcl), the model's fit (behav.tcl) and the co-simulation (cosim.tcl) |
| model/ | the behavioural model: Verilog-A delay stage and tuning table for OpenVAF, and mdll_model.sp with XSPICE logic |
| rtl/ | mdll_ctrl in SystemVerilog, one module a file |
| tb/ | Icarus testbenches of the monitor and reset, the co-simulation wrapper and our d_cosim bridge for Icarus |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests (tests/run.tcl), their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table and the failure notes |
