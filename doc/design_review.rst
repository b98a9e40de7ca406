===========================
ESTIQ design review record
===========================

1 Plan review
=============

The plan (ESTIQ receiver slice architecture) was reviewed before any design work by reviewers who
had only the specification and the plan. They worked concrete cases by arithmetic on the kit's model
cards. The table below keeps each fault with its failing case, its severity, the fix taken into the
plan, and the test or run that covers it in this project. Where that test belongs to a part that is
not built yet, the row says so, and the item stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The middle threshold held at an MSB ones density of one half drifts about 35 mV to the edge
       of the +1 level, because PRBS7 has 64 ones in 127 and the density does not depend on M inside
       the open eye.
     - serious
     - Two-sided level loop on the monitor slicer (top median +7/-1, bottom mirrored), mid halfway
       between, outer thresholds at two thirds. No density loop.
     - Not built yet (logic and model). Pending: the logic-bench case of 100 us in TRACK and the
       model drift run with a drifting CTLE offset.
   * - R2
     - Bring-up deadlock: the word clock needs the clock tails, which the logic would enable only
       after its own reset is released on that clock.
     - serious
     - The clock branch of rx_bias has no enable. Only the data tails, vref and the DAC reference
       follow en.
     - Transistor start-up run of rx_bias and the clock path with its real loads from power-up
       with en low and no initial condition (benches/blocks/startup.sp, schematic, 45 ns). The
       word clock runs at 250.5 MHz at tt and 250.4 MHz at cold, its first full-swing edge comes
       at 10.6 and 33.1 ns, and ib_data stays under 0.12 V. The logic-bench case is pending.
   * - R3
     - Untrimmed rsil arms reach 71.8 ohm at slow, and SDD11 at 8 GHz is then -9.7 dB.
     - serious
     - Termination trim calibrated against rcal by term_cal; extra pad capacitance held to 25 fF.
     - rl bench at every corner with the nominal code until term_cal exists (pending); the code table
       of rx_term at every corner.
   * - R4
     - Common-mode loop gain of 50 leaves 7.5 mV for amplifier offset, and one HBT area error per
       instance gives a 3.1 mV sigma.
     - serious
     - Loop gain of 200 or more; the error amplifier's pair built from parallel instances.
     - shift bench, 20 mismatch samples at all four corners, printing static error and offset apart.
   * - R5
     - Divided clock nets without buffers toggle too late at slow.
     - serious
     - A cml_clkbuf on each divided net; energy target 8.8 pJ/bit.
     - benches/blocks/div_toggle.sp at slow and cold, printing toggle margin and crossing delay.
   * - R6
     - A dead or stuck input passes training, because the self-synchronising checker accepts an
       all-zero stream.
     - serious
     - FAIL on a collapsed level span, an inverted threshold order, cm_ok low after POWER, and a
       LOCK window with an implausible ones density or no transitions.
     - Not built yet (logic). Pending: logic-bench cases of a constant symbol, a silent transmitter
       and a far-end common mode out of range.
   * - R7
     - An OFFSET budget of 3 us leaves less time per code change than the pipeline takes.
     - minor
     - OFFSET budget 5 us and a wait of six words after every code change.
     - Not built yet (logic). Pending.
   * - R8
     - A lane of 420 symbols compares only 256 symbols after the 135 UI pipeline.
     - minor
     - 560 symbols with the dividers started by .ic. Since the deserialiser review (D4) the dividers
       start free and the lane runs 344 symbols and an 88 UI tail, which holds four whole words after
       a 2 ns settle time at any divider phase.
     - lane at tt prints symbols_compared and lane_cpu_seconds: 320 symbols and 5410 CPU-s for 30 ns
       (hand run, schematic). The word window at the worst phase is a unit test of the comparison.
   * - R9
     - Vce of 1.6 V is the card's stated maximum, and Vbe at cold left the fitted range.
     - minor
     - Vce at most 1.4 V at fast and Vbe at most 0.96 V at cold, by current density.
     - Operating-point report of every HBT of the lane at fast and cold (make oppoint), failing
       outside the range. It needs the whole lane's operating point, which ngspice does not find
       yet, so it is pending.
   * - R10
     - The level table did not follow its own gains.
     - minor
     - Table corrected, levels within 3 % with the termination trimmed.
     - Eyes from lane at every corner.

2 Second plan review
====================

A second reading of the plan found the cases below. Each was run on the shortest simulation that
shows it, or, for a part not built yet, written into that part's description and kept pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The 136 lines into rx_core and its input flip-flops share the 250 MHz clock. Lines that
       change 0.2 ns after the edge while the core's clock tree delays it 0.6 ns are captured a word
       early, and the flow, told of an assumed 0.8 ns input delay, would pass the broken interface.
     - serious
     - The last CMOS stage launches the lines on the edge opposite to the one rx_core captures on,
       so they change half a period away from the capture edge. rx_core's input constraints will take
       the minimum and maximum launch delays measured on transistors at the corners.
     - Launch delays at all four corners in the word interface note (CMOS deserialiser bench). The
       constraints and the flow are not built yet (pending).
   * - S2
     - A binary termination code tracking around 100 ohm toggles 7 and 8, switching all four
       segments at once. A skew between them leaves the termination near 77 ohm for a moment, and the
       top level can fall below the upper threshold.
     - serious
     - rx_term decodes its 4-bit code into 15 equal thermometer segments, so one step switches one
       segment. TRACK will move the code only after the comparator shows an error beyond a dead band
       wider than one step.
     - rx_term code table at every corner (rx_term bench). The dead band belongs to the logic, which
       is not built yet (pending).

3 Review of the changed plan
============================

The changes of the datasheet (signal level classes, bias nets, the thermometer termination, the
slicer holding its own DAC, the word interface) were reviewed by a reviewer who had only the
specification and the plan. The reviewer worked cases by arithmetic on the kit's model cards and by
short ngspice runs of single devices. Four faults were shown. The launch edge of the word interface,
the level classes, the trim range of 15 segments and the start-up of the data bias were worked through
and held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Termination switches driven from vdd are open at a pad common mode of 0.4 to 0.8 V, which a
       0.3 V far end with the shift current flowing gives at every corner. With all segments open the
       termination stays at 127 ohm at cold and 188 ohm at wcs and 110 C, where SDD11 is -7.9 dB at
       8 GHz.
     - serious
     - Gate drive level-shifted to 0 and vcc, switches sized so that the worst on-resistance is a few
       percent of a segment over pad common modes of 0.3 to 1.6 V, and term_cal's replica switches
       biased at the live pad common mode.
     - rx_term code table against pad common mode at every corner (rx_term bench); rl at every corner
       (pending until term_cal and the extracted front end exist).
   * - C2
     - Threshold DAC references made from one voltage-distributed unit per slicer mismatch by about
       3 % (sigma) between slicers, and the outer thresholds set open loop from the monitor's scale are
       then 16 mV off at three sigma; a few millivolts of ground drop add 2 %.
     - serious
     - The level loop calibrates U and L on their own levels as well as X, and the DAC reference is
       delivered per slicer as a current from a common-centroid array.
     - Not built yet (logic, model, and a four-slicer mismatch run). Pending.
   * - C3
     - Codes changed live in TRACK cross binary boundaries (127 to 128 flips eight bits), and skew
       between the code lines moves a threshold by up to 400 mV for the length of the skew.
     - serious
     - Each th_dac gets a local code register clocked by the word clock, so its bits change together,
       and rx_core updates an outer threshold only when the new code differs by two steps or more.
     - Not built yet (the register comes with the logic). Pending: a slicer run stepping 127 to 128
       with skewed code lines, and a lane run stepping U and L.
   * - C4
     - The thermometer decoder inside rx_term is combinational, so a skewed 7 to 8 code step passes
       through 0 or 15 for the length of the skew and moves the pad levels by up to 17 %.
     - minor
     - rx_core sends the termination code in Gray code, so one step changes one input line, and the
       decoder is free of hazards for single-line changes.
     - Not built yet (logic). Pending: an rx_term run stepping 7 to 8 with skewed code lines.

4 Review of the deserialiser supply
===================================

The deserialiser was moved to its own supply pins, vccd (2.5 V) and vddd (1.2 V), so that the whole
lane has an operating point and the deserialiser's switching current stays off the front end's
supply. The change was reviewed by a reviewer who had only the specification, the plan and the
change. The reviewer worked cases by arithmetic on the kit's model cards and by short ngspice runs of
single HBT pairs with ideal tails (not the project's blocks). Four faults were shown. The energy sum
over all four supplies and the sg13_lv limits at the domain crossings were worked through and held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - With the clock converter and the three CMOS dividers on vccd and vddd, the word clock needs
       both new supplies. With vddd missing there is no word clock, rx_core stays in reset with no
       time-out and no cause code, and the register bus is dead. A brown-out of vddd restarts the
       dividers in any of eight phases.
     - serious
     - The clock converter and the CMOS dividers stay on vcc and vdd, so the word clock runs whenever
       vcc, vdd, iref and the bench clock are present, as the bring-up sequence needs. A power-good
       input for vddd into rx_core is part of the logic.
     - The lane's operating point with vccd and vddd at 0 V and the word-clock path powered
       converges at tt (about 2 CPU-min, KLU). The power-good input and its logic-bench cases are not
       built yet (pending).
   * - D2
     - With vcc up and vccd held at 0 V, every crossing from the vcc domain into a vccd base
       forward-biases a base-collector junction. One crossing carries 4.6 mA and collapses the
       driver's swing from 300 to 36 mV; the lane as a whole draws about 23 mA from vcc into vccd.
       With vccd left open it floats to 1.2 to 1.7 V.
     - serious
     - vccd and vcc are pins of the same 2.5 V supply, tied on the board; vccd must never lag vcc
       in the product. The lane's start, in which vccd ramps from 0 V 0.1 to 0.6 ns after the
       operating point, is a simulation start and no product sequence. The datasheet states the rule.
     - Datasheet supply table. A DC bench of the back-feed with vccd at 0 V and open is not built
       yet (pending).
   * - D3
     - Separate 2.5 V pins allow vcc at 2.625 V with vccd at 2.375 V. The decoder's upper pair then
       sees Vce 0.26 V at 110 C, below the 0.4 V floor of the HBT card, and the demultiplexers' clock
       pairs lose 0.25 V.
     - minor
     - vcc and vccd come from one source, so they differ only by the on-chip drop, which the
       datasheet bounds.
     - Datasheet supply table. Skewed-supply runs of therm_dec and cml_demux2 are not built yet
       (pending).
   * - D4
     - The lane without divider initial conditions starts in any of 64 divider phases. With a 26 ns
       run, four whole words are left only if every symbol after 1.56 ns is already clean, and the
       row could flip with an unrelated change of the start-up.
     - minor
     - Every whole word whose symbols were all sent after a settle time of 2 ns is compared, with no
       choice of words, and the lane simulates 30 ns (400 symbols and a 72 UI tail).
     - lane at tt prints symbols_compared and the simulated time.
