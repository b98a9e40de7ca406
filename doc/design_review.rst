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
     - Open. rx_core moves an outer code only by two steps or more. A trial copy of th_dac with a
       code latch per bit on the word clock (pass gate and keeper, closed for about 1 ns after each
       rising edge) stepped 127 to 128 and back: with the latches held open and the nine lines
       aligned the output still left the range of the two codes by 90 steps (about 140 mV) at tt and
       62 at slow, 87.5 ps of line skew added 15 % of the glitch area, and with the latches running
       the sharper edges raised it to 149 steps (schematic, deck of the trial copy). The register
       was not kept (failure log 7.40). The carry glitch of the switch array needs a fix of its own.
       A lane run stepping U and L live has not been run.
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
       converges at tt (about 2 CPU-min, KLU). Logic-bench case vddd_low: vddd_good low ends in FAIL
       with cause 1.
   * - D2
     - With vcc up and vccd held at 0 V, every crossing from the vcc domain into a vccd base
       forward-biases a base-collector junction. One crossing carries 4.6 mA and collapses the
       driver's swing from 300 to 36 mV; the lane as a whole draws about 23 mA from vcc into vccd.
       With vccd left open it floats to 1.2 to 1.7 V.
     - serious
     - vccd and vcc are pins of the same 2.5 V supply, tied on the board; vccd must never lag vcc
       in the product. The lane's start, in which vccd ramps from 0 V 0.1 to 0.6 ns after the
       operating point, is a simulation start and no product sequence. The datasheet states the rule.
     - Datasheet supply table. backfeed_dc.sp (whole lane, operating point, schematic hand runs):
       with vccd and vddd at 0 V, 19.2 mA flows from vcc into vccd at tt and 15.7 mA at slow and
       cold, 4.1 mA of it in the largest crossing (a slicer output into a decoder follower base,
       which it pulls to 1.34 V); with vccd open it floats to 1.04 V at tt, 0.94 V at slow and
       0.97 V at cold. The driver swing with vccd down is not measured (pending review_D2).
   * - D3
     - Separate 2.5 V pins allow vcc at 2.625 V with vccd at 2.375 V. The decoder's upper pair then
       sees Vce 0.26 V at 110 C, below the 0.4 V floor of the HBT card, and the demultiplexers' clock
       pairs lose 0.25 V.
     - minor
     - vcc and vccd come from one source, so they differ only by the on-chip drop, which the
       datasheet bounds.
     - supply_skew.sp (therm_dec and the 8 GHz cml_demux2 with their loads, schematic hand runs at
       slow, cold and tt): with vcc at 2.625 V and vccd at 2.375 V the decoder's upper pair reaches
       Vce -0.08 V at 110 C and 0.07 V at -20 C and the clock pairs 0.43 and 0.52 V, with no table
       or bit error; the reverse skew raises every Vce. The datasheet does not yet bound the
       difference (pending supply_skew_vce).
   * - D4
     - The lane without divider initial conditions starts in any of 64 divider phases. With a 26 ns
       run, four whole words are left only if every symbol after 1.56 ns is already clean, and the
       row could flip with an unrelated change of the start-up.
     - minor
     - Every whole word whose symbols were all sent after a settle time of 2 ns is compared, with no
       choice of words, and the lane simulates 30 ns (400 symbols and a 72 UI tail).
     - lane at tt prints symbols_compared and the simulated time.

5 Review of the calibration, the logic and the operating-point repairs
======================================================================

The keep-alive bleeds, the CTLE and shifter changes for the HBT operating points, term_cal, rx_core
and the link model were reviewed by a reviewer who had only the specification, the plan and the
change. The reviewer worked cases by arithmetic, by ngspice runs of term_cal, the shifter, the CTLE
and the first divider at the corners (schematic), and by runs of the Verilated rx_core in the model
on hand-made parameter files. Five faults were shown. The divider toggle with the bleeds (23.4 ps
of the 24 ps budget at slow), the CTLE input Vbe at cold, the shifter's loop gain and headroom with
the fixed bench reference, the comparator's settling within TERM's wait, the DAC port format across
rx_core, the model and the lane tools, and the state budgets were worked through and held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - At fast the replica reads 98.3 ohm at code 0, so term_cal's comparator is low at all 16 codes.
       TERM sees no change of sign and ends in FAIL with its cause after 192 word clocks, and the
       fast corner can never train.
     - serious
     - Widen the termination's range so that the crossing lies within codes 1 to 14 at every
       corner with margin for the rcal tolerance: about 105 ohm or more at code 0 at fast and 95 ohm
       or less at code 15 at slow, which needs stronger segments or a fifth code bit.
     - Not built yet (pending). The term_cal bench at four corners with rcal at plus and minus 1 %,
       and a logic-bench case on the fast block run's term_sense.
   * - E2
     - The bridge divides the pad common mode, so a mismatch of one bridge resistor moves the
       comparison by padcm/4 of it. The kit gives 0.9 % (sigma) for one rhigh of this size, 2.1 mV
       at tt against a code step of 0.5 to 0.6 mV. With one resistor 0.9 % long the search ends at
       code 5 (112 ohm) in place of 9 (100 ohm).
     - serious
     - Compare the replica drop and the rcal drop without a divider on the common mode, for
       example by a flying capacitor auto-zeroed before each decision.
     - Not built yet (pending). The term_cal bench with the kit's mismatch over 20 fixed seeds at
       four corners and far ends of 0.3 and 1.5 V, the termination within 100 ohm plus or minus 5 %.
   * - E3
     - rx_core sends the termination code in Gray code while rx_term and term_cal decode binary, and
       the model converts the Gray code back before term_cmp, so it hides the mismatch. At tt the
       search ends at code 7 in rx_core while the circuits decode 4 (115.5 ohm), and each TRACK
       probe from 7 to 8 steps the live termination from 115.5 to 93.2 ohm.
     - serious
     - A decoder in rx_term and term_cal that takes the Gray code directly into the thermometer,
       free of hazards for single-line changes, and the model feeding term_cmp through the same
       decode as the circuits (review C4).
     - Not built yet (pending). A logic-bench case whose core decodes the raw code bus as the
       circuits do.
   * - E4
     - The shift bench holds vref at 1.33 V at every corner, while rx_bias gives 1.262 V at tt and
       110 C. There, with a far end of 1.5 V, the input must sink 0.278 mA against a standing sink
       of 0.283 mA, and the loop gain falls to 49 (plan at least 200). The row itself still holds
       (3.5 mV).
     - minor
     - Raise the standing sink to about 0.4 mA and drive the shift bench's vref from rx_bias.
     - Built: the sink is 0.58 mA and the shift bench takes vref from rx_bias. Loop gain 615 at tt
       and 110 C and at least 233 at every locked and crossed corner (shift, schematic; section
       12, X1).
   * - E5
     - TRACK probes the termination once every 65.5 us and moves one step a probe, while the
       transistors move about 9 steps over one -20 to 110 C span of 100 us. The code lags by about
       7 steps, and the model, whose termination code reaches term_cmp alone, reports no error.
     - minor
     - Probe again at once after each move, and let the code scale the pad level in the model
       (Rt/(Rt + 100)), with the worst termination error printed by the drift run.
     - Not built yet (pending). The model's drift run printing the worst termination error.

6 Review of the work after the first landing
============================================

The plan's own record holds a review of the work that followed the first landing (findings N1 to
N8) and the repairs it asked for. The table below gives each with its failing case as found in this
project, what was done, and the run that covers it. N1 belongs to the drawn front end and is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Start
     - The whole lane failed direct Newton, both gmin steppings and source stepping, and fell into
       ngspice's transient operating point (failure log 7.5).
     - serious
     - The deserialiser on its own supplies, unpowered at the operating point and ramped after
       (section 4, D1 to D4), keep-alive bleeds on switchable emitter nodes, dividers without
       initial conditions, and every bench run failing on a transient operating point.
     - The lane at tt in every sign-off run, and its start at slow, fast and cold in the same run.
   * - Cost (N2)
     - The lane took 4739 CPU-s for 27.5 ns at tt with a 2 ps step (signoff run), against 20 min for
       the deck and 30 min for the command; with the model's runs ahead of it the wall-clock limit
       would cut it.
     - serious
     - KLU, a breakpoint-free sine bench clock, the bleeds and a 3 ps step (failure log 7.10). The
       lane command holds block runs and the deck only; drift stays in the model.
     - The lane prints lane_cpu_seconds, simulated_ns, time points and iterations at every corner
       (pending lane_cpu while over budget). A 4 ps step with sources that set no breakpoints
       (failure log 7.27) ran at all four corners with 0 symbol errors and 34 % fewer time points
       than 3 ps at tt (hand runs of the lane deck on trained codes, schematic); 5 and 6 ps stop at
       fast (failure log 7.34). In the sign-off run of make check on a clean clone of 3f1a5e0 the
       command took 2767 to 3538 CPU-s over the four corners (deck 2311 to 3288 s), the rows 62
       minutes and the whole .ci/run 106 minutes on 8 cores with the three planted faults;
       both stay over their bars (pending lane_cpu).
   * - R9 repair
     - A slicer hold pair at Vce 0.363 V at tt, the shifter sink at 1.401 V, the CTLE pair at Vbe
       0.9605 V at cold behind the channel, and the shifter amplifier at Vce 0.338 V at cold.
     - minor
     - CTLE pair and cascode at Nx=5, 1 kohm in the sink collectors. A shifter cascode bias of
       0.92 vcc mended the amplifier pair but cost the shift deck its operating point in mismatch
       samples, so it was taken back (failure log 7.15). The slicer reading was an off device with
       a floating emitter, held by its bleed.
     - ctle_channel.sp and shift.sp at four corners; lane_op reads every HBT over a powered window
       of the lane (pending hbt_oppoint until run at fast and cold).
   * - Offset search
     - Samples of the offset run failed their operating point, and the residual was read by a
       bisection biased by the latch's hysteresis.
     - minor
     - Trim and residual in one transient with stops, the trip point approached from both sides,
       residual and hysteresis printed apart, and a sample without an operating point printing no
       figure.
     - offset at tt with 20 samples (pending slicer_offset: five samples still fail, failure log
       7.13).
   * - N3
     - The outer thresholds set open loop from slicer X's scale land 16 mV off at three sigma of
       DAC reference mismatch.
     - serious
     - U and L find their own medians in LEVEL (rx_core). The link model draws one DAC gain factor
       per slicer at every drift point (fixed seed), with the sigma of 1.62 % that make
       dac-gain-sigma measures (th_dac with its degeneration resistor on the kit's mismatch models,
       20 seeds at tt, schematic). th_dac's local code register stays open under C3.
     - make model-mismatch (model on the tt parameter file, 20 draws, in make check): after training
       U, M and L lie at most 1.91, 1.06 and 1.66 mV from their eye centres, and the drift run with
       the drawn gains gives at most 9.20 mV (L) against 10, with 0 symbol errors. From LOCK on the
       outer medians step with X's, so the gain ratio still reaches the drift figure.
   * - N4
     - Supply steps of 5 % from the slow, cold and fast corners leave the specified range.
     - serious
     - The model's drift table holds supplies within 0.95 to 1.05 of nominal only; the parser
       rejects any other.
     - test_model (garbled and out-of-range parameter files).
   * - N5
     - The drawn block's configuration could not include the slice's limits.
     - minor
     - A locked limits file of its own for rx_frontend.
     - signoff run on rx_frontend.toml, its lock check.
   * - N6
     - The model cannot place the sampling phase from the pulse alone.
     - minor
     - Each slicer's delay from the bench clock and its aperture are parameters of the model.
     - model_params at tt (not finished, pending model); model_agreement later.
   * - N7
     - The logic bench had no source of model parameters.
     - minor
     - A committed tt parameter file written by a make target from the block runs.
     - The logic bench runs on a hand-made test file until that file exists (pending model).
   * - N8
     - Plan budgets missed with no owner (converter match, decoder and clock-tree current, CTLE
       input capacitance, offset CPU).
     - minor
     - Each stays in the pending list with its figure. None moves a row of the specification: the
       converter mismatch is inside the CMOS margin (131 ps at slow), the currents are inside the
       energy row, the input capacitance still meets return loss with the searched code, and the
       offset CPU is about the budget.
     - The block benches named in each pending row.

7 Reviews of the termination
============================

Two reviews of rx_term and term_cal followed each other. The first read the change that widened
the trim range for the fast corner (review E1) and put a Gray decoder into both blocks (E3). Its
faults T1 and T2 led to arms of rsil in series with rhigh and to pmos gate rails divided from the
centre tap, and the second review read that change (T6 to T9). Each reviewer had only the
specification, the plan and the change, and worked the blocks by ngspice runs at the four corners
over far ends of 0.3 to 1.5 V. Both found the Gray decoder free of hazards for every single-line
change. The figures in the last column come from hand runs of rx_term_table.sp, term_cal.sp and
rl.sp at tt, slow, fast and cold (schematic) after the last repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - At slow, with rsil arms of 207 ohm untrimmed, code 15 gave 135 / 141 / 119 / 102 ohm at far
       ends of 0.3 / 0.6 / 0.9 / 1.2 V, so TERM found no crossing except near a 1.5 V far end.
     - serious
     - Arms of rsil in series with rhigh, whose temperature coefficients nearly cancel (106 to
       153 ohm untrimmed), and segments sized for slow at a low common mode (failure log 7.20).
     - rx_term_table.sp with its far-end sweep: code 0 at 106.2 ohm or more and code 15 at
       92.7 ohm or less at every corner and far end.
   * - T2
     - With the pads at the top signal level and a 1.5 V far end the lv pmos switch saw 1.33 to
       1.38 V from drain to gate, and 1.342 V off at fast with a 0.3 V far end.
     - serious
     - pmos gate rails divided from the centre tap (on at a quarter of it, off 0.4 of the way to
       vcc).
     - rx_term_table.sp: worst lv pair 1.264 V static.
   * - T3
     - The off capacitance of rx_term alone reached 33 fF per side at code 0, over the plan's
       25 fF for everything on a pad beyond pad and ESD.
     - minor
     - A capacitance budget for the termination and narrower switches.
     - Not mended; it grew to 36.8 to 38.3 fF with T1's repair (pending review_T3).
   * - T4
     - TERM keeps the last code still above rcal, so it ends up to one step high, and a step was
       6 % near code 1 at fast.
     - minor
     - Round to the nearer code, or finer steps where the code lands.
     - Half-weight segments 1 and 2 (3.3 to 3.5 % at fast), and T6's repair.
   * - T5
     - The term_cal bridge divides the pad common mode, so one bridge resistor's mismatch moves the
       comparison by several code steps (review E2), and about 28 % of parts would read high at
       every code.
     - serious
     - An auto-zeroed comparison without a divider.
     - Not mended (pending review_E2).
   * - T6
     - At cold with rcal 1 % high and a 0.3 V far end, the search stopped at code 6, 107.0 ohm,
       outside 100 ohm plus or minus 5 %.
     - serious
     - The replica reads half a step high: a fifth of a main arm below it, which the sink and the
       bridge tap, so the comparator trips between codes.
     - term_cal.sp at rcal -1 %, 0 and +1 % over far ends 0.3 to 1.5 V: 96.0 to 102.1 ohm at the
       four corners, no case outside 95 to 105 ohm.
   * - T7
     - The larger segments cost 0.3 to 0.5 dB of return loss, which leaves only 4 to 9 fF per side
       for the drawn front end's wiring.
     - serious
     - Win back switch width, for example with an on rail nearer 0 V at mid common mode, and trim
       the spare range at code 15.
     - Not mended. rl.sp at the picked code gives -11.03 (tt), -10.58 (slow), -11.43 (fast) and
       -10.44 dB (cold); the row is judged after extraction (pending return_loss_extracted).
   * - T8
     - The short rhigh part of each arm (w=25u l=0.5u) has about 1.2 % sigma mismatch, which doubles
       the arm mismatch and gives 2 ohm at three sigma between termination and replica.
     - minor
     - Two rhigh w=50u l=0.5u in series, equal in value at every corner.
     - A kit mismatch run of 60 instances gave 0.59 to 0.63 % per part; it had no fixed seed, and
       the fixed-seed run of term_cal is not built (pending review_T8).
   * - T9
     - The rail dividers had capacitors to vss only, so after a 0.3 ns common-mode step from 0.37
       to 1.49 V at slow an lv pair reached 1.332 V for 3 ns.
     - minor
     - Compensation capacitors from the centre tap to both rails.
     - rx_term_table.sp's step transient at codes 10 and 15: 1.270 V worst at slow.

8 Review of the thermometer decoder's cascode bases
===================================================

To lift the Vce of the decoder's off cascodes at cold (0.288 V in the lane window), their bases
were moved from vcc to a node 0.2 V below it, set by the four level-shift followers' 1.2 mA through
150 ohm. The lane window at cold then read 0.527 V. A reviewer who had only the specification, the
plan and the change worked the decoder at four corners with therm_dec_tb.sp and found three faults.
Because the first is serious and its fix is a new change, the change was withdrawn and the decoder
stays as it was, with the cold Vce miss in the pending list (hbt_oppoint).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The followers' Vce becomes their Vbe less the 0.2 V drop, so the minimum moves to slow:
       0.555 V static and 0.449 V at a t1 edge (0.765 V before). A vccd 49 mV below vcc, about
       1.2 ohm of grid at the deserialiser's 40 mA, takes them below 0.4 V, where the lane window
       checks the floor only at cold.
     - serious
     - Keep the followers on vccd and give the cascode base node its own bleed (about 0.2 mA
       through 1 kohm) with a MIM bypass, or lower the drop to what the cascode needs (0.15 V).
     - Change withdrawn. The Vce floor at slow in lane_op and therm_dec_tb, and the skewed-supply
       run of review D3, are not built (pending review_D3).
   * - V2
     - XQu2, off at symbol 0 with its 4 uA bleed, sits at Vce 0.3986 V at cold, 0.224 V at slow
       and 0.345 V at tt (therm_dec_tb, before and after the change). The lane window holds the
       transmitter at +3, where XQu2 is on, so it never sees this state.
     - serious
     - Return slicer U's loads 0.2 V below vcc, or another level for t3, and check it on the
       slicer bench.
     - Not built (pending hbt_oppoint). A lane window with the transmitter held at the lowest
       symbol as well.
   * - V3
     - The new node has no bypass, so each t2 edge pulls it 57 to 72 mV down and it has not
       recovered within a UI. The MSB delay grows 0.3 to 0.4 ps at every corner, and the LSB
       delay at slow is 14.79 ps against 15 ps.
     - minor
     - A MIM bypass on the node, settling well inside the supply ramp.
     - Change withdrawn.

9 Review after the third landing
================================

The landed lane, logic and model were read as a designer reads netlists and decks, with short block
runs at tt where a claim needed a figure, and the slow corner's start and rx_core's timing were
measured apart. Each finding below was shown with a run or from the netlist. The table gives the
repair and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - offset.sp bisected the residual over plus and minus 8 mV and read a trip point outside that
       range as 7.875 mV, so a copy with the trim code moved by 12 codes (about 19 mV) passed the
       8 mV row.
     - serious
     - The search steps out to the DAC's full scale (409.6 mV) and bisects to 0.2 mV. A trip point
       or a trim code at either end voids the run with an error status.
     - make offset-deck-test in make unit (no offset reads 0.6 mV, a planted 20 mV reads 20.8 mV, a
       planted 500 mV gives no figure). slicer_offset over 20 samples at four corners: 4.6 mV tt,
       5.5 mV slow, 6.1 mV fast, 6.7 mV cold, every sample run (signoff sim offset, schematic).
   * - L2
     - cm_shifter's sg13_lv PMOS cascodes had their wells on vs, which gave 1.80 V gate to well and
       1.45 V drain to well at fast against the 1.32 V rule.
     - serious
     - Each cascode in its own well on its source. An hv switch above the cascode-gate sink, whose
       drain reached 1.50 V with en low.
     - shift at four corners with 20 samples prints lv_terminal_max_v: 1.20 V tt, 1.14 V slow,
       1.305 V fast, 1.141 V cold. cm_tracking 15.9, 13.1, 15.5 and 21.8 mV. make unit checks
       that the bench's device list follows the netlist.
   * - L3
     - cm_shifter's XCc (7921 um2) broke MIM.g, the slicer's XCsn1 and XCsn2 (0.8 um) broke MIM.a
       and MIM.f, and its XCmn1 and XCmn2 (1.14 um, 1.2996 um2) broke MIM.f.
     - serious
     - XCc as two 63 um squares. XCsn 1.5 um (3.6 fF), retuned by the hysteresis. XCmn 1.145 um.
     - mim-check in make unit fails on any cap_cmim outside MIM.a, MIM.f or MIM.g (0 of 32 now).
       slicer_tran at tt 11.95 ps and 2 mV, hysteresis in the offset run. DRC waits for the drawn
       front end.
   * - L4
     - rx_lane's clock nets carried pins only, while the block decks estimate 40, 30, 40 and 60 fF
       per side on the 16, 8, 4 and 2 GHz nets.
     - serious
     - Those wire loads in rx_lane, and the CMOS clocks at the loads of the block deck that sized
       their dividers (60, 100 and 150 fF).
     - The lane at every corner. At tt and cold (signoff sim lane) 0 errors in 256 symbols, worst
       eye 111.8 and 124.2 mV.
   * - L5
     - lane_op read Vbe and Vce 0.5 to 1.0 ns after the deserialiser's ramp, a fifth of the
       thermal time constant.
     - minor
     - The lane bench saves every HBT over 25.6 to 27.5 ns of its own transient and prints the
       worst figures with device names. lane_op judges that table against the plan's limits.
     - Unit test on known waveforms. The cold lane fails on Vbe 0.978 V (8 GHz buffer followers)
       and Vce 0.324 V (shifter amplifier), which stand in the pending list (hbt_oppoint).
   * - L6
     - rl.sp instantiated rx_term, cm_shifter and ctle directly, without rx_frontend's pad wiring,
       and took its centre tap through an ideal source.
     - minor
     - rl instantiates rx_frontend. The replica gets the pad common mode from a 40 kohm rhigh
       divider and a kit-device buffer, and the figure is void beyond 10 mV of error.
     - rl at four corners: -10.91 dB tt, -10.44 dB slow, -11.30 dB fast, -10.35 dB cold (signoff
       sim rl, schematic).
   * - L7
     - Five CTLE decks loaded the CTLE with an old copy of the slicer preamp, and the documented
       peaking was stale.
     - minor
     - One part, benches/parts/slicer_preamp.sp, that the CTLE decks and the model's block runs
       include.
     - ctle_ac at tt: peaking at 8 GHz 4.60, 5.95, 7.19 and 8.12 dB for codes 0 to 3, DC gain
       -1.64 dB.
   * - L8
     - div_toggle, clk_chain and deser_cml_chain forced 2.5 V and 2.2 V at every corner, 125 mV
       above vcc at slow and cold.
     - minor
     - Supplies and divider levels from the corner's vcc.
     - div_toggle at slow 23.46 ps of 24 ps and at cold 20.16 ps (make deck, schematic).
   * - L9
     - No deck with powered npn13G2 latches started at 110 C, because ngspice's VBIC starts each
       junction 0.31 V high there. The slow lane, the model's drift points and the slicer decks at
       slow stopped.
     - serious
     - A dc temp continuation from 26 C written by wrnodev and read back as .ic and .nodeset, a
       pass of its own for every drift point, node sets from the deck's last converged state for
       later points, and a retry from 25, 24 and 23 C.
     - The lane at slow (0 errors in 256 symbols, 115.1 mV, 0.63 UI) and bench model at slow and
       cold (signoff sim runs), make model-params-tt, slicer_op and slicer_tran at slow and the hot
       crossed corners.
   * - L10
     - rx_core missed its 4 ns word clock by 9.18 ns at slow in the stock flow, because the level
       loop's arithmetic was one 14 ns path.
     - serious
     - The arithmetic pipelined over word clocks inside the uncounted words, and the popcount trees
       shared between states.
     - make timing: +0.073 ns at 4 ns on the slow Liberty after synthesis, 15048 cells (13965
       before). Logic bench 21 cases without failure on the seed and the tt parameter file, and
       the trained codes unchanged. The flow's slack at slow and fast is not run.

10 Review of the repairs after the third landing
================================================

The pipelined level loop, the shifter's cascode wells and hv switch, the slicer's legal MIMs and the
two-pass start of the block decks were reviewed by a reviewer who had only the specification, the
plan and the change. The reviewer worked cases by reading, by arithmetic on the kit's model cards,
by short ngspice runs of the shift deck's front end at four corners, and by the Verilated rx_core in
the link model on the tt parameter file with the pulse scaled and the seed changed. Three faults
were shown. The latencies of the pipelined codes against the six uncounted words, the carry-save
arithmetic, the coarse gear's reach past the DAC ends, the shifter's sg13_lv terminal voltages, the
MIM values and the end point of the start sweep were worked through and held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - LEVEL failed healthy links with cause 9. With seed 13 at the nominal swing, and with every
       seed tried at 1.10 to 1.25 times the swing (a top median of 245 to 278 mV, the plan's own
       level included), the bottom median crept by a fraction of a code a window after the coarse
       gear, turned once, and counted as no level. The rx_core before the change trained in every
       one of these runs.
     - serious
     - The verdict rests on the last fine window of each median: a window whose decisions all fell
       on one side has found no level. The span check stays.
     - Logic bench cases swing_0p8 to swing_1p6 and swing_1p0_seed13, which fail with the earlier
       rule (two of six) and pass with this one. The 21 cases pass on the seed and the tt file, the
       trained codes at tt did not move, and the level_weights fault is still caught (12 failed
       checks).
   * - P2
     - The two-pass start raised bench model from 13 ngspice runs to 74 at tt and its block runs to
       2122 to 3537 CPU-s a corner against the plan's 10 CPU-min. The term-sense deck holds no
       npn13G2, yet it took 62.6 CPU-s through the start at 110 C where a direct run took 18.6 s
       for the same 16 values.
     - serious
     - Start only the decks that hold npn13G2, one continuation per temperature group, all points
       of a group in one second pass with node sets only, and no node sets for DC sweeps.
     - Partly mended. term_sense runs without the start, each npn13G2 deck runs pass 1 of a
       temperature group in one run with a per-point fallback, and decks stop at their first failed
       analysis (failure log 7.29 and 7.30). Pass 2 stays one run a point, because each point needs
       its own state. DC threshold sweeps failed at -20 C (failure log 7.28). A hand run of
       model_params at slow gave every parameter and model figure as before (schematic). The DAC
       deck then kept one slicer, term_cal stepped its codes in a transient and the front end dropped
       two operating points (failure log 7.35 to 7.39). In the sign-off run on 3f1a5e0 the block runs
       took 970 to 1423 CPU-s a corner (1903 to 2781 on 97d8b08), so model_cpu stays pending; the
       circuit fault of the model (ctle_tail_length) is a sign-off fault in the same run.
   * - P3
     - The comments of cm_shifter's new hv switch XMcgh and of the sink under it said 30 mV at
       200 uA, but an operating point at four corners gave 62 to 147 mV across XMcgh and 148 to
       159 uA in the sink. The circuit still works (vcg 0.82 to 0.92 V).
     - minor
     - The comments give the measured figures.
     - The reviewer's operating points of the shift deck's front end. The shift bench does not yet
       print the sink current.

11 Statements of the documents against the schematic runs
=========================================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Far end 1.5 V, ff, 110 C, high supplies: cm_ok low, against "any common mode".
     - minor
     - Range stated with this exception, then the shifter mended and the exception removed
       (section 12, X1).
     - Front-end operating point; the shift bench at cross_fast_hot_high (section 12, X1).
   * - W2
     - HBT and sg13_lv bounds stated as held; cold HBTs and the shifter's source pmos miss them.
     - minor
     - Stated as the plan's bounds, with where they hold.
     - Lane bench; hbt_oppoint.
   * - W3
     - No clock input stated; a DC-blocked source leaves clk_buf unbiased.
     - minor
     - The benches' DC-coupled source stated.
     - clk_source, clk_sine.
   * - W4
     - Eye width read as the opening at one threshold.
     - minor
     - Its measure stated.
     - Lane eye scan.
   * - W5
     - Any far end from 0.3 to 1.5 V stated without the mismatch dies on which cm_ok stays low over
       the whole range, and th_dac and cml2cmos said unread against the sg13_lv bound.
     - minor
     - Range stated for nominal devices, with that exception; both blocks' readings stated.
     - shift mismatch samples (X6); th_dac_dc and cml2cmos_tb at fast_hot_high (X3).

12 Crossed corners
==================

Each block's shortest bench ran once at the crossings of the datasheet, section 2.1, outside CI
(make -k -j6 crossed on fbc0570, and shift and rl again by hand on 850ef80, schematic). The table
gives each case where a block stopped working or missed a bound there, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - ff and bcs at 110 C with a 1.5 V far end: rx_bias gives vref 1.206 V, the 0.28 mA sink can
       pull the inputs only 0.22 V below the pads, the error reaches 75 mV and cm_ok falls, so
       POWER ends in FAIL. With the high supplies the source pmos also sees 1.48 V.
     - serious
     - Sink raised to 0.58 mA (four unit copies per side behind 1 kohm), shift bench driven by
       rx_bias's vref.
     - shift at every locked corner and crossing on 850ef80: at most 1.4 mV nominal, loop gain at
       least 233, sg13_lv at most the corner's vdd.
   * - X2
     - term_cal at ff_wcs_hot with a 0.3 V far end picks 93.9 ohm, because the comparator trips at
       -0.56 mV when its inputs sit near 0.18 V.
     - serious
     - Gain and decision stages balanced against copies of the load, wider load.
     - term_cal at every locked corner and crossing: 96.0 to 103.2 ohm over far ends and rcal.
   * - X3
     - ff and bcs at 110 C with the high supplies: th_dac's summing node at 1.349 V over its
       sg13_lv sinks, and an sg13_lv device in cml2cmos at 1.341 V.
     - minor
     - Not mended.
     - th_dac_dc and cml2cmos_tb at fast_hot_high; pending crossed_lv_high_supply.
   * - X4
     - slicer_op finds no operating point for its third condition at fast and fast_hot_high.
     - minor
     - Not mended; slicer_tran runs there.
     - Pending slicer_op_start.
   * - X5
     - Found with X1: the source and sink mismatch puts 29 mV rms of differential offset at the
       CTLE input with a 0.3 V far end (20 seeds at tt), and the first doubled sink raised it.
     - minor
     - Four sink copies per side. Larger source devices (96 by 0.26 um) gave 18 mV rms but moved
       the model's drift threshold to 10.4 mV, so they were not kept: 36 mV rms stands.
     - shift prints diff_offset_mv for each mismatch sample; pending shifter_input_offset.
   * - X6
     - Found with X1: cm_ok falls in 4 to 6 of 20 mismatch samples at each locked corner while the
       error stays inside the row, from the window detector's own mismatch.
     - serious
     - Not mended.
     - signoff sim shift at each corner; pending cm_ok_mismatch.
   * - X7
     - At 110 C the lowest Vce in therm_dec and cml_demux2 is 0.19 to 0.28 V, below the 0.4 V that
       the plan sets at cold; every output still switches.
     - minor
     - Not mended.
     - therm_dec_tb and cml_demux2_tb at the hot crossings; pending crossed_vce_hot.
   * - X8
     - cml2cmos matches data against clock to 45.5 and 45.9 ps at slow_cold and ss_bcs_cold,
       against 30 ps, as at the locked cold corner.
     - minor
     - Not mended.
     - cml2cmos_tb at the cold crossings; pending cml2cmos_match.
