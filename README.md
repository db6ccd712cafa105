# gumleaf-mdll

gumleaf-mdll is a multiplying DLL that makes the 3.5 to 4.5 GHz general clock of a system on chip from a
250 MHz reference (N = 14 to 18), with a built-in frequency monitor. It is a pre-layout design on the
ASAP7 predictive FinFET models at 0.7 V (0.665 to 0.735 V) from -40 to 125 °C.

A four-stage pseudo-differential delay line is closed into a ring through a NAND injection mux. Once
every N output cycles the mux passes a clean reference edge in place of the ring's own, so the ring's
phase error never builds up for longer than a reference period. A gated PFD compares the edge the ring
would have made with the reference edge, and a current-steering charge pump integrates the error on a
capacitor whose voltage, vctrl, trims the ring's speed. The ring's range is cut into 32 overlapping bands
by binary-weighted MOS capacitors behind FinFET switches (the switched tuning of Kral, Behbahani and
Abidi, "RF-CMOS Oscillators with Switched Tuning", section "Switch-Selected Tuning & Results"), so
vctrl only has to span one band by light current starving.

```
ref_in -> refbuf --ref/refb--------------------------> injmux --mux_p/n--> dline --ring_p/n--+--> outbuf --> clk_out (20 fF)
             |                                          ^   ^              4 dlstage          |
             |                                  sel/selb    fb_p/n         8 capbank <-band   +--> presc /8 --> mon_clk
             |                                          |   '------------------------------+  +--> selcnt /N --> sel, gate
             +--ref--> pfd (gate) --up/dn--> cp --> lf (C_int, preset) --vctrl--> dline
             |           | early            ^ trim      ^ vpreset
             +--clk_ref--v------------------|-----------|--------------> mdll_ctrl (logic, not built yet)
bias (beta multiplier) --> cp, vpreset
```

## Results

Every figure below is from the schematic (no layout exists), from one `signoff run signoff/mdll.toml`
on a clean clone of commit 08328e3 at tt, ss and ff. The loop runs at N = 16 from a preset band, with trim code -16 and vctrl set so
that the first compare is about a quarter output period off; the trim search belongs to the logic, which
is not built yet. Rows of the specification that are not met or not built yet are in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band, slow end (GHz) | at most 3.4 | 2.670 | 2.200 | 3.039 | bands |
| Highest band, fast end (GHz) | at least 4.6 | 7.168 | 5.343 | 9.119 | bands |
| Band overlap (% of a step) | at least 20 | 109 | 128 | 93 | bands |
| Band step with switches over ideal step | reported | 0.79 | 0.77 | 0.82 | bands |
| Prescaler divides right up to (GHz) | at least 4.6 | 7.5 | 7.5 | 7.5 | presc (top of its sweep) |
| Start error (UI) | at least 0.225 | 0.288 | 0.289 | 0.297 | loop |
| Largest injection error, last 16 compares (ps) | at most 10 | 2.75 | 0.55 | 5.13 | loop |
| Static phase error at clk_out (ps) | at most 3 | 3.87 | 3.65 | 4.37 | loop (unmet) |
| Reference spur (dBc) | at most -35 | -35.9 | -36.0 | -34.9 (unmet) | loop |
| Power of the transistor blocks (mW) | at most 5 at tt | 0.322 | 0.240 | 0.463 | loop |
| CPU of the loop bench (s) | | 2009 | 2061 | 2001 | loop |

With trim 0 the loop at tt settled with the ring 9.1 ps early at the PFD inputs (largest error over the
last 16 compares 10.5 ps, static phase error 3.7 ps, spur -36.5 dBc), in a run of the loop bench on an earlier
version of the PFD and pump. The loop gain is about 0.3 a reference cycle rather than the planned 0.16, because the
delay line's tuning gain came out near 0.57 /V; the bandwidth and peaking rows wait for the model.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice (with OSDI), Tcl and the ASAP7 kit under `$PDK_ROOT`. The last line of a `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
the pending list, `signoff/pending`, which also lists every part of the specification not built yet.

| Command | What it does |
|---|---|
| `make loop CORNER=tt N=16` | the whole transistor loop from a preset band and a quarter-period start error |
| `make bands CORNER=ff` | every band at both ends of the fine range |
| `make check` | unit tests of the measurement code and the circuit rules |
| `make test` | the unit tests, then `signoff run signoff/mdll.toml` whole (what CI runs) |
| `make inject`, `powerup`, `skew`, `lf`, `pump` | the runs for the design review findings, at `CORNER`; `make review` runs them at tt, ss and ff |

`make loop` and `make check` install what they need on a fresh machine (`scripts/setup.sh`), and
`.ci/run` does the same before `make test`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block; dline.sp and mdll_core.sp only connect leaves |
| scripts/ | Tcl benches, the simulation helpers (sim.tcl) and the measurement code (measure.tcl) |
| benches/standins/ | behavioural stand-ins used only while closing the loop block by block |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests (tests/run.tcl) and their inputs in tests/cases/ |
| doc/ | the design review table and the failure notes |
