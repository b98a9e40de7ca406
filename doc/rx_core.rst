=====================
rx_core digital core
=====================

1 Design
========

rx_core is the synthesisable SystemVerilog core of the receiver slice (rtl/rx_core.sv with
word_stats and popcount below it). It runs on the 250 MHz word clock and captures the 136 lines of
the CMOS deserialiser on its rising edge. A final 1:2 presents a 128-symbol word with a valid strobe
at 125 MHz. The core counts ones, level hits and PRBS7 errors of every word, and a sequencer uses
these counts to bring the slice up through POWER, TERM, OFFSET, LEVEL, LOCK and TRACK. A register bus
synchronous to the word clock gives control, forced codes for test, and status.

The two 128-bit ones counters of MSB and LSB also serve the level loop. LEVEL needs no ones density,
so there they count the hits of t3 and of t1 instead. The level loop's arithmetic is spread over
several word clocks (section 4.8), so that the core meets the 4 ns word clock on the PDK's slow
Liberty.

Reset is asserted asynchronously by rst_n low and released synchronously through two flip-flops.
Every flip-flop has an asynchronous reset, so no output is unknown after reset. vddd_good, cm_ok and
term_cmp are asynchronous and pass through two-flip-flop synchronisers.

2 Ports
=======

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 6 8 70

   * - Port
     - Dir
     - Width
     - Function
   * - wordclk
     - in
     - 1
     - 250 MHz word clock, every register on its rising edge
   * - rst_n
     - in
     - 1
     - reset, low active, asserted asynchronously and released synchronously
   * - vddd_good
     - in
     - 1
     - power good of the deserialiser supply (vddd)
   * - msb, lsb
     - in
     - 64 each
     - one 4 ns word of decoded symbols, bit 0 earliest (MSB = t2, LSB = t1 AND NOT t3)
   * - mon
     - in
     - 8
     - monitor slicer X decisions, bit k pairs with symbol 8k
   * - cm_ok
     - in
     - 1
     - common-mode window comparator of cm_shifter
   * - term_cmp
     - in
     - 1
     - term_cal comparator, 1 when the termination is too high and the code must rise
   * - en
     - out
     - 1
     - data-path bias and shifter enable, low in reset and while RUN is clear
   * - cal
     - out
     - 1
     - CTLE tails off, high in OFFSET
   * - pk
     - out
     - 2
     - CTLE peaking code from the PEAKING register
   * - term_gray
     - out
     - 4
     - termination code in Gray code (reset value 1100, binary 8)
   * - code_u, code_m, code_l, code_x
     - out
     - 9 each
     - threshold DAC codes in th_dac's format (section 3), d8 is the sign
   * - word_msb, word_lsb
     - out
     - 128 each
     - 128-symbol word, bit 0 earliest
   * - word_valid
     - out
     - 1
     - high for one word clock in every second one, when a new word is presented
   * - addr, wdata, we
     - in
     - 6, 16, 1
     - register bus, written on the rising edge with we high
   * - rdata
     - out
     - 16
     - register addressed in the previous word clock
   * - state
     - out
     - 3
     - sequencer state (section 4)
   * - fail_cause
     - out
     - 4
     - cause code in FAIL, 0 in every other state

Every output is driven from a flip-flop. The codes change together on one clock edge, as the local
code register of each th_dac expects.

3 Code scale
============

A threshold code of one step moves the slicer threshold by about 1.6 mV at the slicer input, over
-256 to +255 codes (about ±410 mV). A positive code raises the threshold, so the slicer decides 1
less often. Every threshold in the core is held relative to the slicer's trim, the code at which
the slicer decides 1 for half of a zero input. The level span limit of 100 mV is 63 codes on this
scale.

The core computes and stores codes in two's complement, and the registers read them back in that
form. th_dac takes d8 as the sign and gives -(magnitude + 1) steps with d8 high, so the output stage
drives d[7:0] = code[7:0] xor d8 on the code ports. The examples below show both forms.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Code
     - Two's complement (registers)
     - Port d8..d0 (th_dac)
   * - +255
     - 0 1111 1111
     - 0 1111 1111
   * - +1
     - 0 0000 0001
     - 0 0000 0001
   * - 0
     - 0 0000 0000
     - 0 0000 0000
   * - -1
     - 1 1111 1111
     - 1 0000 0000
   * - -256
     - 1 0000 0000
     - 1 1111 1111

4 Sequencer
===========

4.1 States and time-outs
------------------------

The states, their codes and their time-outs are listed below. A time-out is counted in word clocks
from the entry into the state and ends in FAIL. The budgets add up to 30 µs.

.. list-table::
   :header-rows: 1
   :widths: 10 6 14 70

   * - State
     - Code
     - Time-out
     - Action
   * - POWER
     - 0
     - 500 (2 µs)
     - en high, wait until vddd_good and cm_ok have been high for 64 word clocks
   * - TERM
     - 1
     - 250 (1 µs)
     - four-step binary search of the termination code on term_cmp
   * - OFFSET
     - 2
     - 1250 (5 µs)
     - cal high, nine-step trims of U and M, then of L and X
   * - LEVEL
     - 3
     - 5000 (20 µs)
     - two-sided level loop on X, U and L on their own top and bottom levels
   * - LOCK
     - 4
     - 500 (2 µs)
     - thresholds set, one window without PRBS errors and with a plausible ones density
   * - TRACK
     - 5
     - none
     - level loop, termination tracking, error and symbol counts
   * - FAIL
     - 6
     - none
     - codes held until RESTART or reset

Writing RESTART returns the sequencer to POWER from any state. While RUN is clear, the sequencer is
held in POWER with en low.

4.2 Windows
-----------

The loops of OFFSET, LEVEL, LOCK and TRACK work on windows. A window starts after a code change,
leaves six words (48 ns) uncounted for the slicer, deserialiser and word pipeline to flush, and sums
the counts of the next 16 words (128 ns). The codes then change once, so every loop acts once per
window of 22 words (176 ns) on counts gathered at 125 MHz.

4.3 TERM
--------

The search starts at code 8. Each step waits 32 word clocks for the replica and comparator to
settle and then takes 16 samples of term_cmp. More than eight ones keep the trial bit, and the next
lower bit is tried. The search ends after four steps (192 word clocks). If the comparator gave the
same answer at every step (code 0 or 15), the cause is 4.

4.4 OFFSET
----------

With cal high every slicer sees zero input. Each trim is a binary search of nine steps from code 0,
one step per window, and a bit is kept when the slicer decides 1 for more than half of the window.
U and M are trimmed first with L forced to -256, so that LSB is NOT t3 and MSB is t2. L and X
follow with U forced to +255, so that LSB is t1, while X is seen directly on mon. The 18 windows
take 3.2 µs. A trim at -256 or +255 gives cause 6.

4.5 LEVEL
---------

Slicer X alternates between the top and the bottom level, one window each. On the top level each
monitor decision above X adds 7 and each one below subtracts 1, so X settles where one symbol in
eight lies above it, at the median of the top level. The bottom level is mirrored. The steps are
scaled by 1/8 code. The middle threshold is M = trim + (top + bottom)/2.

U and L are calibrated on their own slicers in the same windows. U runs the top-level loop on t3,
seen as the symbols with MSB high and LSB low, and L runs the bottom-level loop on t1, seen as the
symbols with MSB and LSB low. Their steps are scaled by 1/64 code, because they see 2048 decisions
in a window against X's 256. The view of t3 and t1 holds only while the thresholds are in order, so
U's median is held within 1/8 of X's top median plus 8 codes, and L's likewise. The window is wider
than three times the DAC mismatch between slicers.

A coarse gear multiplies X's steps by 4 and U's and L's by 2 until every loop has turned twice (or
reached its window). Twelve pairs of windows in the fine gear follow, and LEVEL then checks the span
and the order. A fine window in which every decision of X fell on one side (a ones count of 0 or 256,
a step of +28 or -4 codes) has found no level. When the last fine window of the top or of the bottom
median is such a window, LEVEL treats it as a span below the limit (cause 9). This is what happens
when X sees a single level, as on a silent line, a constant symbol or a pattern that gives slicer X
one level only. A median that is still settling slowly turns too seldom to be judged by its turns, so
the verdict rests on the last window alone.

When every decision falls on one side, a coarse step moves X's median by 112 codes. In the coarse gear
a code may therefore lie up to 112 codes beyond its end before LEVEL fails with cause 8, so that an
overshoot next to the end of the range returns. In the fine gear, and in TRACK, a code at its end
fails at once.

4.6 Outer thresholds, LOCK and TRACK
------------------------------------

At the end of LEVEL the difference between U's own top median and X's is kept, and likewise for L.
The outer thresholds are then U = trim + (2 (top + ΔU) + mid)/3 and L = trim + (2 (bottom + ΔL) +
mid)/3, two thirds of the way from mid to each level on the slicer's own scale. In TRACK, X keeps
measuring both levels and M, U and L follow it. U and L move only when the new code differs from
the present one by two steps or more, so that live codes do not dither across a binary boundary.

LOCK applies these codes and checks one window at a time. A window without bit transitions gives
cause 13, and a window whose ones density lies outside 0.4 to 0.6 of its 4096 bits (1639 to 2457)
gives cause 12. A window without errors enters TRACK.

In TRACK the termination code is probed every 16384 word clocks (65.5 µs). The code is stepped one
up, and if term_cmp still asks for a higher code after the settle and sample time of TERM, the new
code is kept. Otherwise the code is stepped back and one down, and kept there if term_cmp asks for a
lower code. The code therefore moves only when the error lies outside a dead band two steps wide.
Every change is a single step of the Gray code.

4.7 Fail causes
---------------

The cause codes are listed below. A loss of vddd_good or of cm_ok (low for 16 word clocks) in any
state after POWER ends in FAIL at once.

.. list-table::
   :header-rows: 1
   :widths: 8 20 72

   * - Code
     - State
     - Cause
   * - 1
     - any
     - vddd_good low at the end of POWER or after it
   * - 2
     - POWER
     - cm_ok low at the end of POWER
   * - 3
     - TERM
     - time-out
   * - 4
     - TERM
     - term_cmp never changed sign
   * - 5
     - OFFSET
     - time-out
   * - 6
     - OFFSET
     - a trim code at either end of its range
   * - 7
     - LEVEL
     - time-out
   * - 8
     - LEVEL, TRACK
     - a level or threshold code at either end of its range (in LEVEL's coarse gear, more than
       112 codes beyond it)
   * - 9
     - LEVEL
     - top - bottom below 100 mV (63 codes), or a last fine window of the top or bottom median in
       which every decision of X fell on one side
   * - 10
     - LEVEL
     - order U > M > L violated (compared relative to the trims)
   * - 11
     - LOCK
     - time-out, no window free of errors
   * - 12
     - LOCK
     - ones density of a window outside 0.4 to 0.6
   * - 13
     - LOCK
     - no transitions in a window
   * - 14
     - after POWER
     - cm_ok low for 16 word clocks

4.8 Code pipeline
-----------------

The level loop's arithmetic is spread over several word clocks, so that every path fits the 4 ns word
clock. The steps are formed with a window's last word. In the next clock X's medians, X's codes, M's
code (16 trim_m + top + bottom + 8, in sixteenths) and the outer medians of LOCK and TRACK all add the
step. U's and L's codes, trim + ((2 outer + mid) 683 + 8192) / 16384, are reduced to two carry-save
rows in one clock and added in the next. The clocks from a step to the code ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Code
     - OFFSET, LEVEL and LOCK
     - TRACK
   * - X and M
     - 1
     - 1
   * - U and L
     - 2 in OFFSET, 3 in LEVEL and LOCK
     - 4, with the dead band of two steps

The first counted word of a window holds symbols decided on the codes of the fourth clock after a
step, at the latest, when the deserialiser and capture take three word clocks (the logic bench's
figure, rounded up from about 135 UI). The six uncounted words therefore cover U and L in LEVEL and
LOCK with no clock to spare in the model, and with about one word clock on the deserialiser's own
latency. A state change leaves one more word uncounted. The checks of LEVEL and TRACK (range, span,
order) are registered once per clock and read once per window.

On the synthesised netlist (make timing, slow Liberty, ideal clock, no placement or wire load) the
worst setup slack is +0.14 ns at 4 ns.

5 PRBS7 checker
===============

The 256 bits of a word are taken as one stream, MSB before LSB of each symbol and symbol 0 first,
which is the order in which the transmitter maps PRBS7 bit pairs to symbols. A bit b[n] is in error
when b[n] xor b[n-6] xor b[n-7] is 1, with the last seven bits of the previous word ahead of the
first. The checker synchronises itself, and one wrong bit is counted three times. An all-zero
stream passes it, which the density check of LOCK catches. Errors and symbols are counted in TRACK
only, both saturating.

6 Registers
===========

The register map is given below. Addresses not listed read 0. Codes read back sign-extended to
16 bits. Counters are read from a copy that SNAPSHOT takes, so that the halves of a count belong
together.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 58

   * - Addr
     - Name
     - Access
     - Reset
     - Content
   * - 0x00
     - CONTROL
     - rw
     - 0x0001
     - bit 0 RUN; bit 1 RESTART, bit 2 SNAPSHOT and bit 3 CLEAR act when written as 1 and read 0
   * - 0x01
     - PEAKING
     - rw
     - 0
     - bits 1:0 CTLE peaking code on pk
   * - 0x02
     - FORCE
     - rw
     - 0
     - bits 0 to 4 force code_u, code_m, code_l, code_x and the termination code
   * - 0x03 to 0x06
     - FORCE_U, M, L, X
     - rw
     - 0
     - bits 8:0 forced threshold code
   * - 0x07
     - FORCE_TERM
     - rw
     - 8
     - bits 3:0 forced termination code, binary (sent in Gray code)
   * - 0x08
     - STATUS
     - r
     - 0
     - bits 2:0 state, bits 7:4 cause, bits 11:8 termination code (binary)
   * - 0x09 to 0x0C
     - CODE_U, M, L, X
     - r
     - 0
     - threshold codes on the outputs, in two's complement
   * - 0x0D to 0x10
     - TRIM_U, M, L, X
     - r
     - 0
     - trims found in OFFSET
   * - 0x11
     - LEVEL_TOP
     - r
     - 0
     - X's top median, codes relative to its trim
   * - 0x12
     - LEVEL_BOTTOM
     - r
     - 0
     - X's bottom median, codes relative to its trim
   * - 0x13
     - UPPER_TOP
     - r
     - 0
     - U's own top median from LEVEL, relative to its trim
   * - 0x14
     - LOWER_BOTTOM
     - r
     - 0
     - L's own bottom median from LEVEL, relative to its trim
   * - 0x15, 0x16
     - ERRORS
     - r
     - 0
     - bit error flags of TRACK, 32 bits, low half first
   * - 0x17 to 0x19
     - SYMBOLS
     - r
     - 0
     - symbols checked in TRACK, 48 bits, low part first
   * - 0x1A
     - TRAINING
     - r
     - 0
     - word clocks from the start of POWER to TRACK or FAIL, saturating
   * - 0x1B
     - LOCK_ONES
     - r
     - 0
     - ones in the last LOCK window of 4096 bits

7 Checks
========

The checks of the core are make targets, listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Target
     - Check
   * - lint
     - verilator --lint-only -Wall on rtl/, which must print no warning
   * - synth
     - Yosys (read_slang, synth -top rx_core) fails on any error or inferred latch and prints
       synth_cells
   * - timing
     - Yosys maps rx_core onto the PDK's slow Liberty (sg13g2_stdcell_slow_1p08V_125C) with
       dfflibmap and abc at 4 ns, and OpenSTA (flow/timing.tcl) times it at a 4 ns word clock with
       a 5 % derate and the deserialiser inputs 2.17 to 2.38 ns after the capturing edge. The clock
       is ideal and recovery and removal are left to the OpenROAD flow, which builds the reset tree.
       It prints worst_setup_slack_ns and fails on a negative slack or an unread report
   * - reset-test
     - Icarus runs the RTL from unknown flip-flops and eight flattened copies from random flip-flop
       values (Yosys setundef, seeds 1 to 8), asserts rst_n between clock edges for five word
       clocks, and counts the output bits that are unknown at any falling edge in the 400 word
       clocks after release, while addr sweeps every register; it prints reset_unknown_outputs
   * - logic-bench
     - the Verilated core in the link model runs the cases of section 8 and prints one line for
       each case, cases and failures
   * - logic-signoff
     - reset-test and logic-bench in one command, the sign-off bench of the logic

8 Logic bench
=============

The logic bench (tests/logic/logic_bench.cpp) runs the Verilated core in closed loop with the link
model on the parameter file LOGIC_PARAMETERS, at the corner of that file. Each case starts from a
fresh core and link with its own fixed seed. Between a code change and the slicers sits th_dac's
local code register (one word clock), and between the slicers and the core sit three word clocks of
deserialiser and capture, about 135 UI rounded up. The bench prints ``case NAME = 1`` for a case
with a failed check, and ``cases`` and ``failures`` at the end. It exits non-zero only when it
cannot run.

The cases and their checks are listed below. Times are from the release of rst_n unless stated.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Checks
   * - train_tt
     - TRACK within 30 µs, codes in the order U > M > L, CODE registers equal to the ports in two's
       complement, TRAINING three word clocks below the bench's count, 10 µs of TRACK without a
       symbol error
   * - silent_transmitter
     - no signal at the pads, FAIL with cause 9 within 30 µs
   * - constant_symbol
     - the lowest symbol without end, FAIL with cause 9 within 30 µs
   * - two_levels
     - the two outer levels in turn, FAIL with cause 9 within 30 µs (slicer X pairs with every
       eighth symbol and sees one of the two levels)
   * - common_mode_out_of_range
     - cm_ok never asserted, en high in POWER, FAIL with cause 2 at the POWER time-out
   * - offset_beyond_trim
     - M's offset 300 codes below zero, FAIL with cause 6 at the end of the search inside the
       OFFSET time-out
   * - offset_duration
     - OFFSET ends in LEVEL inside its 1250 word clocks, every trim within 1.5 codes of the code
       that puts the threshold at zero input
   * - track_ctle_drift
     - 100 µs of TRACK while the CTLE offset moves +10 mV, -20 mV and back, M within 10 mV of the
       middle eye centre, no symbol error, termination code unchanged through its probe
   * - reset_in_level
     - rst_n asserted between clock edges 4 µs into LEVEL, outputs at their reset values at once,
       TRACK within 30 µs of release
   * - vddd_low
     - vddd_good low from the start, FAIL with cause 1 at the POWER time-out
   * - vddd_lost
     - vddd_good falls in TRACK, FAIL with cause 1 within four word clocks
   * - late_word_clock
     - rst_n asserted and released before the first word clock edge, en low and the state POWER
       while the clock stands and on its first edge, TRACK within 30 µs of that edge
   * - term_from_file
     - TERM ends at the last code at which the parameter file's term_sense asks for a higher one
   * - term_tracking
     - the replica's crossing moves two codes up in TRACK, the code follows in two probes by
       single steps
   * - level_beyond_range
     - three times the pulse response, so that the outer levels lie beyond the threshold DACs,
       FAIL with cause 8 within 30 µs
   * - swing_0p8 to swing_1p6
     - a healthy link at 0.8, 1.15, 1.25, 1.4 and 1.6 times the pulse response, and at the nominal
       pulse with the seed that a slowly settling median once failed, each reaches TRACK within
       30 µs
