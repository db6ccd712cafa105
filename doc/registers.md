# mdll_ctrl registers

mdll_ctrl is the logic of the multiplying DLL. It runs on clk_ref, picks the band, closes the loop, trims the
static phase offset, watches for loss of lock and counts the output frequency. The register port is on clk_ref
as well. A write takes effect on the rising edge where reg_sel and reg_we are both high. A read is registered,
so reg_rdata holds the addressed register one cycle after the edge where reg_sel is high and reg_we low, and it
keeps that value until the next read. Addresses 8 to 15 read as zero.

With the reset values the sequence starts by itself once rst_n is released, at N = 16. Software that wants
another N writes CONTROL with the new n_code and start set. A CONTROL write whose n_code lies outside 14 to 18
is refused as a whole, because the select counter would run at an aliased N. No field of CONTROL changes, start
is not taken, so no sequence begins, and n_refused is set. The next CONTROL write that is taken clears it.

## Register map

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | enable | 0 | rw | 1 | run the sequence; 0 stops it, turns the bias off (enb high) and holds the core in reset |
| | | start | 1 | w | 0 | writing 1 restarts the sequence from the beginning and clears cal_fail and the restart count; reads 0 |
| | | monitor_free | 2 | rw | 0 | run the frequency monitor whatever the state, for test |
| | | band_fixed | 3 | rw | 0 | skip the band search and use band_set |
| | | trim_fixed | 4 | rw | 0 | skip the trim and its tracking and use trim_set (lock is still lost after 256 decisions of one sign) |
| | | n_code | 12:8 | rw | 16 | multiplication factor N, 14 to 18; a write outside this range is refused (n_refused) |
| 0x1 | TIMING | bias_settle | 7:0 | rw | 24 | reference cycles from enb low (and preset high) to the first count, at least 5; with band_fixed, at least 100 (below) |
| | | loop_settle | 15:8 | rw | 32 | reference cycles for the loop to settle after preset is released |
| 0x2 | LIMITS | count_floor | 7:0 | rw | 16 | a 32-cycle search count below this (twice this over 64 cycles) means that the ring has stopped |
| | | freq_limit | 13:8 | rw | 13 | monitor limit in steps of 1/1024 of the expected count (13 is 1.27%) |
| 0x3 | CODES_SET | band_set | 4:0 | rw | 0 | band used when band_fixed is set |
| | | trim_set | 12:8 | rw | 0 | signed trim used when trim_fixed is set |
| 0x4 | STATUS | lock | 0 | r | 0 | the trim found the detector's flip, the output counted 4N, and the trim is tracking |
| | | freq_err | 1 | r | 0 | the last monitor window was outside the limit |
| | | cal_fail | 2 | r | 0 | the sequence stopped without lock |
| | | fail_slow | 3 | r | 0 | no band is fast enough (band 0 read slow) |
| | | fail_stopped | 4 | r | 0 | the ring stayed stopped through four restarts |
| | | fail_trim | 5 | r | 0 | the static offset is beyond the trim's range (early at -16 or late at +15) |
| | | fail_count | 6 | r | 0 | the count of the locked output missed 4N through four restarts |
| | | n_refused | 7 | r | 0 | the last CONTROL write carried an N outside 14 to 18 and was refused |
| | | restarts | 10:8 | r | 0 | restarts since the last lock or start |
| | | state | 15:12 | r | 0 | sequencer state (table below) |
| 0x5 | CODES | band | 4:0 | r | 0 | band on the band pins |
| | | trim | 12:8 | r | 0 | signed trim on the trim pins |
| 0x6 | MONITOR | count | 11:0 | r | 0 | mon_clk count of the last 256-cycle monitor window (32N when exact) |
| 0x7 | SEARCH | count | 11:0 | r | 0 | the last count of the band search (32 or 64 cycles) |

The trim is a 5-bit two's complement code. -16 (10000) sinks the most bleed current and +15 (01111) sources the
most. Band 0 is the fastest band, and each band bit adds load and slows the ring.

The pump's bleed DAC takes the trim already decoded. bleed_source_n (active low, groups of 4, 4, 4, 2 and 1
units, the three fours as a thermometer on trim[3:2]) turns on sources for a positive code, and bleed_sink
turns on sink groups of the same sizes plus one extra unit for a negative code, so -1 is one unit and no code
mixes the two. The enables are static while the code holds, and the trim output still carries the code
itself.

| State | Code | Outputs |
|---|---|---|
| IDLE | 0 | enb high, preset high, rstb low |
| START | 1 | enb low, preset high, rstb low for the first 4 cycles |
| SEARCH | 2 | ring free-running (inj_en low), band counts |
| INJECT | 3 | inj_en high, preset still high |
| SETTLE | 4 | preset low, cp_en high |
| TRIM | 5 | trim by successive approximation |
| CHECK | 6 | waiting for the 32-cycle count of the locked output |
| TRACK | 7 | lock high, trim tracking, monitor running |
| FAIL | 8 | cal_fail high, other outputs frozen where the sequence stopped |

## Sequence

On a start, enb goes low while preset holds vctrl at vpreset, and rstb is held low for the first 4 cycles so
that the select counter and the prescaler restart. Once bias_settle cycles have passed, the band search counts
mon_clk with the ring free-running. It tries the band bits from the top down and keeps a bit only where the
count over 32 cycles is at least 4N + 1, or over 64 cycles at least 8N + 1 for the last bit. A code with a kept bit
needs no further check, because that very code passed its own count. When every bit was dropped, band 0 has not
been counted yet, so a sixth count over 64 cycles checks it, and if it is slow the sequence stops with cal_fail. A count under count_floor means the ring has stopped, and the sequence restarts from the
beginning, with rstb low again. The fifth stopped attempt in a row ends in cal_fail.

The bias settles from enb's fall within about 90 reference cycles at ss, well inside the band search (failure
notes, Start in the logic's order). With band_fixed set the search is skipped and the loop closes bias_settle +
2 cycles after enb falls, so bias_settle must then be raised to at least 100, or the pump's current and ref's
wait still move while the loop settles.

After the search, inj_en rises on a falling edge of clk_ref, while ref is low. Two cycles later preset is
released and the charge pump is enabled, again on a falling edge, so that neither change can meet a compare at
the PFD. The loop then settles for loop_settle cycles at trim 0.

The trim is set by successive approximation from the top bit. Each bit is judged by the majority of 8 early
decisions, after 16 settling cycles for every bit but the first, whose code is the one the loop settled at. A
majority of early decisions clears the bit, because a lower code moves the ring later. The approximation is then
checked by a walk. Its first step judges the neighbour of the last code tried, on the side that decision pointed
to, after 24 settling cycles, so that what is left of the large early steps has died away. When the two decisions
disagree, the loop sits at the detector's flip and the trim keeps the lower code of the two. When they agree, the
walk moves on one code in the same direction, judged after 16 settling cycles, until two decisions in a row
disagree. For example, with the flip between -3 and -2, the approximation tries 0, -8, -4, -2 and -3, finds
early at -2 and late at -3, ends on -3, and the walk confirms -3 with one more decision. A noiseless detector
needs that one step, and each further step costs 24 cycles. When the ring is early at -16 or late at +15, the
offset is beyond the trim's range and the sequence stops with cal_fail.

While the trim works on its last bit, the window counter counts mon_clk over 32 reference cycles, which gives 4N
when the ring runs at N times the reference. lock asserts once the trim has found the flip and that count is
within one of 4N. A count off by more restarts the sequence, and the fifth such count in a row stops it with
cal_fail and fail_count. With trim_fixed set, the count starts when the loop has settled, and lock waits for it
alone. Once locked, the trim tracks by one step per 64 compares, only when at least 48 of the 64 agree. While
tracking, a code at its end holds there and raises no cal_fail.

Lock is lost when the early decision keeps one sign for 256 compares or when a monitor window is flagged. Lock
then falls and the sequence restarts. The early input passes through two flops, the first on the falling edge
of clk_ref, half a cycle after the compare.

| Step | Reference cycles |
|---|---|
| start, bias settling and core reset | 24 |
| band search, four 32-cycle counts and one of 64 | 217 |
| confirm of band 0, when every bit was dropped | 69 |
| injection on | 2 |
| loop settling | 32 |
| trim, 8 + 4 × 24 | 104 |
| first step of the walk, 24 + 8, with the count running | 32 |
| each further step of the walk | 24 |
| total from reset to lock, with one step of the walk | 411 to 480 (1.64 to 1.92 µs) |

Each search count takes its window plus about 5 cycles to start the window and to bring the count back through
the synchroniser.

## Monitor

The monitor counts mon_clk (f_out / 8) over 256 reference cycles, which gives 32N counts for an exact frequency
(448 to 576 for N = 14 to 18). The counter runs on mon_clk. Its gate crosses from clk_ref through two flops and
comes back through two more, so the count is exact to one. The windows run back to back, about 262 cycles
apart, while the loop is locked or monitor_free is set. The band search uses the same counter with 32 and
64-cycle windows.

A window is flagged when 32 · |count − 32N| > freq_limit · N, that is, when the count is off by more than
freq_limit / 1024 of 32N. The default of 13 (1.27%) sits between the 0.5% that must never flag, plus one count,
and the 2% that must. Because counts are whole numbers, the smallest deviation that flags is 6 counts at N = 14
(1.34%), 7 at N = 15 to 17 (1.29% to 1.46%) and 8 at N = 18 (1.39%), so a steady 1.5% error flags at every N.
freq_err keeps the verdict of the last window, so it falls again after a good window. A 2% error that starts
early in a window is flagged at the end of that window. One that starts later is flagged by the next full
window, which ends at most about 480 cycles after the error began (at N = 15, where 7 counts of 480 are needed).
A 1.5% error can take up to about 505 cycles in the same way.

## Results

These figures come from Icarus and Yosys runs of the RTL (`make monitor`, `make reset` and
`tclsh scripts/synth.tcl`). The monitor bench drives mon_clk at N · 250 MHz / 8 with a seeded random phase, and
moves it by each offset at 16 points spread over the monitor's window for every N from 14 to 18.

| Figure | Limit | Result |
|---|---|---|
| reading error, every steady window (%) | at most 0.5 | 0.219 |
| reading error at the exact frequency (%) | | 0.000 |
| reference cycles from a 2% error to the flag, worst | at most 512 | 439 |
| flags within 0.5% | 0 | 0 |
| 1.5% error flagged within 512 cycles | reported | at every N, both signs |
| 2.5% error flagged within 512 cycles | | at every N, both signs |
| output bits unknown after reset | 0 | 0 |
| generic cells after `synth -top mdll_ctrl` | reported | 1485, 240 of them flops, no latches |

At the exact frequency a 256-cycle window holds a whole number of mon_clk periods, so the count is exactly 32N
and carries none of the counter's error of one. The reading error is therefore taken over every window that
ran at one frequency, offsets included.
