=======================
ESTIQ design failure log
=======================

Each entry is a failure met while the design was built, with its cause and the fix that closed it.

1 Channel and bench parts
=========================

1.1 Negative branch strengths in the channel fit
   A least-squares fit of the skin and dielectric branch strengths over 0.1 to 40 GHz gave negative
   strengths, because the f squared roll-off below the lowest branch corner dominated the relative
   error. The branch strengths now grow with their corner frequency (square root of f for skin, f for
   the dielectric), the corners lie a factor of 5 apart, and a single scale is fitted to 8 dB at
   8 GHz. Every branch is monotonic, so the sum is too.

1.2 Pulse peak not found
   A measure of the form ``when v = peak`` found no crossing, because it looks for an exact equality
   at a sample. The peak time is now taken with ``max_at``.

1.3 Measures on expressions inside a control block
   ``meas`` on ``v(a,b)`` or on ``par()`` expressions inside ``.control`` failed, and ``at=`` does not
   evaluate an expression. The vectors and times are now built with ``let`` first.

1.4 Wrong device libraries for hand runs
   The shell's kit variable named another kit, so a copied ``.spiceinit`` loaded compact-model
   libraries from the wrong place. Hand runs set the kit variable to ihp-sg13g2, and the command
   benches write their own ``.spiceinit`` with absolute library paths.

2 Front end and bias
====================

2.1 Inverting CTLE
   The first CTLE inverted because the cascode collectors were not crossed. A DC sweep showed it, and
   the collectors are now crossed.

2.2 Peaking switches without effect
   The peaking switch nodes floated between two capacitors, so the switches did nothing. Each switch
   node now has 10 kohm to vss.

2.3 Low bias copies at slow and cold
   The copies of the data and DAC bias carried only 86 to 94 uA at slow and cold, from a Vds mismatch
   in a low-voltage PMOS turn at 1.14 V. ib_clk now comes directly from iref, and the copies go
   through a high-voltage mirror from vcc whose cascode gate tracks Vgs.

2.4 vref held up with en low
   vref sat at 0.52 V with en low because of high-voltage PMOS leakage. A high-voltage NMOS pull-down
   now holds it at vss.

2.5 False DC state after a transient
   A DC sweep run after a transient converged to a state with the vref replica HBT off and its
   thermal node undefined. The operating point and the transient were right. Benches run such a sweep
   first.

2.6 Slicer load without an operating point
   The full slicer as the CTLE's bench load did not reach an operating point in over 10 minutes of
   CPU. The CTLE benches load the output with copies of the slicer preamp built from kit devices.

2.7 Calibration common mode off at slow
   In cal the common mode was 90 mV off at slow, because the cal bank was in triode. The cascode gate
   was raised from 0.68 to 0.74 of vcc.

2.8 Slow settling after cal
   The outputs took 65 ns to settle after cal at cold because the tail gate pass device was too weak.
   It was widened to 8 um, which brought the settling to 27 ns.

2.9 Vbe at cold with a smaller input pair
   With Nx=3 the CTLE pair reached a Vbe of 0.971 V at cold, so the pair went back to Nx=4.

3 Clock path
============

3.1 Hand runs at the wrong temperature
   The corner files carry no temperature, because the sign-off tool sets it, so the first hand runs
   at slow and cold ran at 27 C. Hand runs add the temperature in a run-folder copy of the deck.

3.2 Singular operating point of the dividers
   The operating point failed with a singular matrix at the emitter nodes above clock transistors
   that are off. The benches set ``rshunt=1e10``, and every divider gets its own ``.ic``.

3.3 Slow divider toggle
   The first divider with its buffer toggled in 23.3 ps at slow, close to the 24 ps budget.
   Followers of Nx=4 in cml_clkbuf brought it to 20.7 ps, and to 21.2 ps with the real demultiplexer
   load.

3.4 Follower Vbe at cold
   The output followers reached a Vbe of 1.08 V at cold while charging the net. Followers of Nx=4 in
   cml_clkbuf and Nx=5 in clk_buf, with one Nx for each 0.75 mA in the dividers, hold the steady Vbe
   under 0.94 V.

3.5 Clock converter on a level L net
   cml2cmos accepts level H only, but cml_clkbuf drives level L. The clock converter hangs on the
   2 GHz divider's outputs instead.

4 Slicer and threshold DAC
==========================

4.1 Latch kick-back into the preamp
   The slicer showed about 35 mV of hysteresis, because the master latch kicked back into the preamp
   load through its track pair. An isolating gain stage (0.6 mA, output at level H) now sits between
   preamp and master.

4.2 Slave coupling into the master
   About 8 mV of hysteresis remained, from the slave output step coupling into the master through the
   base-collector capacitance. Cross-connected MIM capacitors of 1.1 and 2.1 fF, a slave track pair of
   Nx=1 and a master swing of 0.15 V bring it to 2.1 mV.

4.3 Operating point with an undefined thermal node
   Ideal current sources on HBT emitters, ideal sources straight on HBT bases and shorted-emitter HBT
   dummies all made the self-heating model return an undefined value at the operating point. The
   benches now feed bases through 50 ohm, bias through resistors, and the dummies are MIM
   capacitors. One mismatch sample in six still fails its operating point, so the offset row stays
   pending.

4.4 Latches resting on their metastable point
   The latches sat on their metastable state at the operating point. The benches pull a small bench
   current for the first picoseconds to set a state.

4.5 Gap at code zero
   The first DAC switched the fixed half with the sign bit and left a gap of several steps at zero. Each
   bit now has a matched pair of sources, and the sign is steered bit by bit.

4.6 Slow DAC settling
   A switch node swung 0.4 V on a few microamperes and settled in about 200 ps after a code change.
   The sign switch now comes first and the bit switch on top, with an always-on switch in the straight
   paths so that every source sees two switches.

4.7 Control-language traps
   ``<`` and ``>`` in a ``let`` are taken as redirections, ``compose`` reads ``-256 -129`` as a
   subtraction, and each analysis opens a new plot. The benches use ``lt`` and ``gt``, bracket negative
   values and keep search variables in the const plot.

5 Deserialiser
==============

5.1 Vbe at cold in the decoder and the 8 GHz demultiplexer
   At Nx=1 and 1 to 1.2 mA the decoder and the 8 GHz demultiplexer reached a Vbe of 0.98 to 0.99 V at
   cold. They moved to Nx=2, which slowed the decoder to 15.7 ps at slow, so its followers went from
   0.2 to 0.3 mA (14.7 ps, 3.4 mA).

5.2 Slow CMOS converter
   The comparator of cml2cmos takes about 200 ps, because its input pair runs in triode under the PMOS
   diode loads and the mirrors turn off slowly. A degenerated pair, a self-biased complementary
   amplifier and a two-stage resistor and PMOS design did not beat it. The first design stays, and the
   data-to-clock match at cold (39.9 ps against 30 ps) stands in the pending list.

5.3 Edges paired wrongly at cold
   The clock converter's delay exceeds the half period at cold, so the chain bench paired the wrong
   edges. It now pairs edges of the same direction.

5.4 Word clock stuck at zero
   The clock converter was first hung on the 2 GHz buffer output, which is at level L, and cml2cmos
   takes level H only. Its comparator stayed off and no word clock came up, which is the bring-up
   deadlock of the design review in another form. The converter now sits on the 2 GHz divider
   outputs, which are at level H.

6 Termination and common-mode shifter
=====================================

6.1 Termination that could not trim at slow
   sg13_hv transmission gates could not trim at slow, where the pad common mode is 1.5 V, so code 15
   reached only 141 ohm, and they cost 50 fF per side. The segment switches are now sg13_lv PMOS
   devices with their well on the centre tap, gate rails at 0.24 V and 0.58 vcc, plus a small sg13_hv
   NMOS.

6.2 Shift current too large
   The first Rs of 200 ohm needed 4.5 mA of source current, and the sg13_hv source device would have
   added about 50 fF per side while a 40 um supply switch dropped 0.55 V. Rs is now 800 ohm, with an
   sg13_lv source behind a 240 um sg13_hv supply switch.

6.3 Attenuation at cold
   The DC attenuation fell to 0.75 at cold from the short-channel output resistance of the sg13_lv
   source. An sg13_lv cascode biased at vref - Vbe + 0.45 V restores it.

6.4 Oscillating common-mode loop
   The loop oscillated at about 180 MHz with its crossover near 2 GHz. A degenerated input pair, a
   160 um by 2 um sg13_hv mirror and 12 pF of compensation make it stable.

6.5 Systematic error from base current
   An extra base current on the reference side gave 9 mV of systematic error. That follower's base
   now sits on vref itself.

6.6 cm_ok stuck
   The first comparator stage had too little gain and a starved tail, so cm_ok never rose. A second
   gain stage and lower comparator input levels fixed it.

6.7 Input pair Vce at cold
   The error amplifier's input pair had a Vce of 0.38 V at cold. The cascode bias was raised to
   0.86 vcc.

5.5 CMOS second level sampling on the data change
   The CMOS dividers first toggled on the same edge on which the demultiplexer outputs changed, and
   with nearly equal delays the second level sampled 31 ps from a data change. The dividers now toggle
   on the rising edge and the demultiplexer outputs change on the falling edge.

5.6 Narrow first-level window in CMOS
   The first CMOS level passed only 62 ps on the late side at tt, from slow C2MOS masters and a 41 ps
   skew between the rise and fall of the divider. The masters were enlarged, the local clock inverter
   made faster, and the divider buffer skewed so that rise and fall match within 6 ps.

5.7 Slow first CMOS divider
   A single driver on the 200 fF clock net took about 340 ps at tt. The divider now ends in a
   four-inverter taper scaled by its drive parameter.

5.8 Transient step capped by the print step
   ``tran 2p`` also caps the largest step at 2 ps and made an 8-minute run. The benches use a longer
   print step.

5.9 Error lines from failed measures
   Failing ``meas`` calls print error lines, which void a sign-off run. The benches measure only where
   a crossing is known to exist.

7 Lane
======

7.1 Ports renamed past the hundredth position
   ngspice replaced a subcircuit port whose name equals a parameter (vcc, vdd) by the parameter's
   value once the port stood past about the hundredth position, and the operating point went
   singular. rx_lane keeps its supplies ahead of the 136 word lines.

7.2 Latch operating point with ideal clock sources
   The operating point of a latch whose clock bases sit on ideal sources did not converge. Static
   clocks in the lane bench's block decks come through 50 ohm.

7.3 Slow pulse deck
   The front-end pulse deck loaded with sixteen whole slicers took over 14 minutes of CPU. The loads
   are now copies of the slicer preamp built from kit devices, which brought it to about 4 minutes.

7.4 Transient cut short at its stop time
   A transient aborted at its stop time with a step of 2.5e-24 s. Every run now stops 3.7 ps past a
   round time.

7.5 No operating point for the whole lane
   The whole transistor lane has no operating point that ngspice finds. The front end, bias, slicers
   and clock path converge (dynamic gmin stepping, 9 s) when the decoder, the demultiplexers, the
   converters and the CMOS stages are left open. Each of those blocks converges alone, some only by
   true gmin stepping, and the HBT self-heating model reports an undefined temperature on the first
   iteration of the decoder and its followers. Any of them added to the converged part makes gmin
   and source stepping fail. The runs below did not help: a 10 Gohm shunt on every node, more
   stepping, node sets from the converged part, initial conditions on every latch, and initial
   conditions on every node from block operating points with and without uic (with uic the device
   internal nodes start at 0 V and the first time point fails). A transient operating point (``optran 0 0 0 100p 100n 0``)
   finished in 282 s of CPU at tt, but at a state with both pads near 0 V and the CTLE off, which is
   not the circuit's working point. With a 20 ns supply ramp it had not finished after 25 minutes of
   CPU. The lane therefore has not run on transistors, and prbs_typical
   stays pending. Resistor loads in place of the ideal emitter current sources of the threshold deck's decoder
   copies did not help either. The lane bench stops today at its threshold deck, whose four slicers under rx_bias
   fail their operating point in the same way.

7.6 Operating points that fail under mismatch
   Four of 20 mismatch samples of the offset deck failed their operating point. A 10 Gohm shunt on
   every node brought this to one in 20.

7.7 A start on the deserialiser's own supplies
   The bisection of 7.5 ended at the latched blocks. The front end, bias, slicers and clock path
   converge, therm_dec added to them fails until its floating emitter nodes get a DC path (1 Mohm on
   every node mends it), and one cml_demux2 added to that fails again whatever shunt, node sets or
   initial conditions are given. A powered CML latch with a static clock has two stable states and a
   third at its metastable point, and gmin and source stepping do not pick one. Unpowered, the same
   latch is a diode network with a single solution. The deserialiser (therm_dec, the fifteen
   cml_demux2, the data converters and the CMOS 1:8) therefore moved to its own supply pins, vccd and
   vddd. The lane bench holds them at 0 V at the operating point and ramps them from 0.1 to 0.6 ns.
   The lane's operating point then converges by dynamic gmin stepping with KLU in about 2 CPU-min at
   tt, and the deserialiser runs by 1 ns. The word-clock path (the clock converter and the CMOS
   dividers) stays on vcc and vdd, which converges as well and keeps the word clock free of the new
   supplies. The dividers start without initial conditions in whatever state the operating point
   gives them, and the comparison finds the word alignment. Every bench run now fails if ngspice
   falls back to a transient operating point.

7.8 Aperture decisions that go either way
   The aperture deck steps the data 1 ps apart through the sampling instant. At tt two steps near the
   trip point (-5.7 and -4.7 ps) were missed and caught out of order, because the latch keeps a trace
   of its last decision, and the bench stopped on non-monotonic decisions. The aperture is now the
   midpoint between the earliest missed and the latest caught step, and a mixed span wider than 3 ps
   still fails.

7.9 No operating point for the DAC deck
   The lane bench measured each slicer's DAC step with a DC sweep of four slicers whose clocks sat
   on static sources through 50 ohm. Its operating point failed at tt after dynamic gmin, true gmin
   and source stepping, also with the keep-alive bleeds tried on the latches. The same four slicers
   in the aperture deck's clock group (clk_buf, the first divider and the bench clock) converge. The
   DAC deck now uses that group with the bench clock held still, ramps the input up and back down
   over 2 ns each way, and takes each threshold as the mean of the inputs at the two zero crossings
   of the preamp output, which cancels the preamp's delay. At tt it gives 1.574 mV per code with a
   largest residual of 0.89 mV from the line.

7.10 Vanishing step with a 5 ps maximum step
   The lane with a 5 ps maximum step stopped at 1.41 ns with a step of 6e-24 s. The device ngspice
   names (a shifter amplifier HBT, a decoder HBT) changes from deck to deck and is only the last one
   still limited. The fragile nodes are the emitter nodes above switched-off clock pairs in
   cml_demux2, which have no DC path and move up to 108 mV/ps, faster than any latch output. Each
   part of the lane runs alone at 5 ps, and the lane with a few-uA rhigh bleed on each of those nodes
   runs at 5 ps with 24 % fewer Newton iterations. With the bleeds in the circuits and the bench
   clock a sine, the lane at 5 ps still stopped with a vanishing step, at 2.8 ns in a CTLE input
   device and, with Gear integration, at 1.9 ns in clk_buf. At 4 ps and 3 ps the same 11 ns deck
   ran to its end (hand runs at tt, 766 and 898 CPU-s of transient, 3469 and 4291 time points). The
   lane takes 3 ps, one step of margin below the failing one.

7.11 DAC deck step at slow
   The DAC deck of 7.9 holds the bench clock still after one edge at the start of the run, and takes
   a 10 ps maximum step. At slow that edge failed with a vanishing step at 26 ps in clk_buf, so the
   lane bench stopped there. The held clock's only edge now lies far beyond the run (a 1 kHz clock
   whose rising edge starts at 0.4 ms), so the run holds no clock edge at all. The DAC deck then runs
   at slow (1.684 mV per code, hand run of the lane bench without its lane deck).

7.12 Held clocks and keep-alive bleeds
   With keep-alive bleeds on the latch emitter nodes (section 7.10), the DAC deck lost its operating
   point at tt. Dynamic gmin, true gmin and source stepping failed, and the transient operating point
   failed too. With the clock held still one latch of the first divider holds a decision and is
   bistable. Without the divider's bleeds the solver happened to find one of its states, and with
   them it found none. Holding the clock at its zero crossing converged but stopped with a vanishing
   step in clk_buf at 0.5 ns. The DAC deck now leaves the first divider out of its clock group, since
   an idle clock's load does not matter there, and it converges with the slicers' own bleeds in
   place. The offset deck's mismatch samples fail their operating point for another reason
   (section 7.13).

7.13 Offset deck operating point under mismatch
   The offset deck runs its trim search and residual in one transient, and the transient's operating
   point fails in five of 20 mismatch samples at tt (6, 8, 11, 15 and 16), with the keep-alive
   bleeds in the slicer and the 10 Gohm shunt on every node. In this deck the failure is not the
   choice of a latch state. Node sets on every latch output and emitter node at a converged solution
   of the same sample still fail, while node sets on the two preamp emitters at that solution
   converge. Newton steps into an undefined self-heating temperature of an input-pair HBT, and
   dynamic gmin, true gmin and source stepping all fail after it. Which samples fail moves with any
   small change of the start. Node sets on every slicer net at the mismatch-free solution left two
   of 20 failing, node sets on the preamp emitters at vcc - 1.27 V six, and the clock held 0.4 V
   lower two. No node set was kept.

   An unpowered slicer (supply, clock and input common mode at 0 V, ramped up over 100 ps)
   converges in every sample, but it is not a usable start. In sample 13 the slave output then
   stayed at a 0.6 V difference that decayed over nanoseconds, so the trim search ended at code
   -129. Sample 18 also ended with its residual out of range, the hysteresis read zero or below in
   two more, and the DC sweep of the untrimmed offset failed its own operating point in two. The
   deck therefore keeps its operating point at the working levels. A sample whose transient has no
   operating point, or stops short of a stop, now prints no figure at all.

7.14 Aperture deck operating point at slow
   Once the DAC deck ran at slow (section 7.11), the lane bench stopped at its aperture deck there.
   The deck's operating point failed dynamic gmin, true gmin and source stepping with the bench
   clock at any phase, without the first divider, and with 200 gmin or source steps, and ngspice
   reported a self-heating temperature that had become undefined on the way. With KLU it converged
   at slow and failed at tt, so the operating point of four slicers on one clock group depends on
   the path Newton takes. The whole lane's operating point at slow converges with KLU. The deck is
   unchanged, and the slow corner stays in the pending list until the slicer group starts at every
   corner with one solver.

7.15 Shift deck operating point under mismatch at cold
   With the shifter amplifier's cascode bias raised from 0.86 to 0.92 vcc, which lifts the
   amplifier pair from Vce 0.338 V to 0.453 V at cold, the shift deck lost its operating point
   between two sweep points in one of 20 mismatch samples at cold, each time in the amplifier's
   input device and at a different far-end voltage (0.5 V in one sample, 0.4 V in another, 1.4 V
   with the sweep reversed). With the bias back at 0.86 vcc and the far end swept downward in
   0.05 V steps, all 20 samples ran (worst 16.2 mV against the 30 mV row). The low Vce at cold stays
   in the pending list.

7.16 Block runs of the link model
   model_params crashed ngspice (a heap error or a segmentation fault) in its front-end drift deck.
   The cause was not the change of temperature inside one run: at -20 C the DC level sweep left the
   HBT self-heating state undefined, and the AC analysis that followed it crashed. The deck now runs
   its AC analyses first and the level sweep last, and each deck runs once per temperature with the
   supply steps looped inside the run. The slicer DAC deck still finds no operating point at -20 C
   and 110 C (the same undefined self-heating temperature, reported at the bias replica), and at
   95 % supply its ramp at code +128 crosses zero four times, which gives thresholds about 35 mV
   off. Neither is mended, so no parameter file from block runs exists yet.

7.17 Level loop on a constant symbol
   With a transmitter stuck on one symbol, the slicers see no spread, yet the level loop kept slicer
   X sawing by +28 and -4 codes a window and measured top - bottom as 92 codes (about 147 mV), so
   the span rule of the sequencer (FAIL below 100 mV) never fired. The stuck input still ends in
   FAIL, one window later, through the LOCK window's ones density (cause 12), which the logic bench
   now expects. A span rule that holds for a dead input needs the loops to settle first; it is not
   built.

7.18 Slicer start at 110 C
   The operating point of a slicer deck at slow fails in its start, not in one part. Direct Newton
   fails for a single diode-connected npn13G2 (a VBIC card with a thermal node) at 72 C and above,
   with self-heating on or off and at any bias current from 1 uA to 0.3 mA, while the gmin ladder
   solves it at once. The simulator seems to start each junction at a critical voltage computed from
   the saturation current at the nominal temperature, so at 110 C the first iterate carries amperes
   (a reading of the simulator's source, not a measurement). Source stepping fails at its first,
   zero-supply solve for the same reason, which leaves dynamic gmin stepping as the only route. On
   the way the node shunt starves the bias line (about 50 gate nodes at 0.03 V, every MOS tail
   off) and drives 0.15 to 0.3 mA through the off latch pairs, whose loop gain then exceeds one.
   The latch and load temperatures jump between branches near a shunt of 5e-5 S and the stepping
   stalls. In slicer_op.sp at slow the two conditions with the clock high fail and the two with
   the clock low converge. With self-heating off in every HBT (a diagnostic only) all eight
   conditions converge at slow. Removing the bench loads or pulls, raising the latch bleeds from 4
   to 40 uA, and node sets taken from the 27 C operating point of the same deck only move which
   conditions fail. A differential resistor small enough to remove the bistable state along the
   gmin path (about 870 ohm) would cut the slave swing from 0.3 to 0.18 V, so it was not made. No
   circuit change was kept, and the slow corner stays in the pending list.

7.19 Slicer DAC deck at 95 % supply and at fast
   At 95 % supply the DAC deck read thresholds about 35 mV off because its input jumped 100 ps after
   the code switch, while the DAC at that supply takes about 200 ps to settle, so the jump crossed
   the still-moving threshold twice (at -25 and +82 mV on slicer U at 27 C). The input now waits
   0.5 ns after the switch, and thresholds are read only inside the two ramp windows. The supply
   steps had also reached only the two supply sources, so every part written in vdd or vcc stayed
   at nominal (the bench clock's common mode sat at 2.2 V with vcc at 2.375 V, which put the clock
   buffer's bases above its supply). The steps now set the parameters themselves with alterparam
   and reset. With the trained termination code, the term_cal sense sweep lost its operating point
   at -20 C at count 10, and a 10 Gohm shunt on every node of that deck mended it. Once the lane
   took its block runs from the link model, its DAC deck stopped with a vanishing step 0.12 to
   0.13 ns into the run, at fast with trapezoidal and at cold with Gear integration, each time in
   the held clock buffer's input pair. The printed nodes showed a disturbance at the buffer's
   emitter-follower outputs growing tenfold with every 10 ps step from 1e-9 V, so the deck's own
   10 ps maximum step, five times that of the other block decks, made a fast mode of the followers
   and their slicer load numerically unstable. At the block decks' 2 ps the deck runs at fast and
   cold with either method. The operating point of the same deck at tt and -20 C with nominal
   supplies still fails (the same start as section 7.18, reported at the bias replica), while the
   95 % and 105 % points of that run converge. With the clock buffer replaced by held sources
   through 50 ohm, the tt point at -20 C ran but the tt point at 27 C lost its step, so that variant
   was not kept. The tt parameter file from block runs is not written yet.

7.20 Termination range over the far-end common mode
   With rsil main arms alone, the untrimmed termination spanned 98 to 207 ohm over process and
   temperature. At slow (110 C) the 15 segments could bring it to 100 ohm only with a far end near
   1.5 V: with the far end at 0.3 to 1.2 V code 15 stayed at 102 to 141 ohm, because each segment
   is about 6 kohm there, mostly its hv nmos, and the lv pmos is off below about 0.6 V of pad common
   mode. TERM then saw no change of sign and ended in FAIL. The locked corners never showed it,
   since slow carries a 1.5 V far end. Wider switches did not help (2.5 times wider still left
   103.9 ohm at 0.6 V and doubled the off capacitance). Each arm is now rsil in series with rhigh,
   whose temperature coefficients nearly cancel, so the span to trim is 106 to 153 ohm, and the
   pmos gate rails are divided from the centre tap, which also keeps the lv pmos under 1.32 V with
   signal (it reached 1.38 V before).

7.21 Block benches that printed figures after a failed analysis
   slicer_tran.sp printed zero errors and a sensitivity of 2 to 4 mV when its transients found no
   operating point, slicer_op.sp printed figures of a false state at 110 C, cml2cmos_tb.sp asked
   for 14 data crossings where its pattern has 12 and reused the old values of four failed
   measures, and rx_term_table.sp printed stale values after a failed operating point. Each now
   checks that its analyses ran to their end and its measures ran, prints no figure or a failed one
   otherwise, and ends with an error status, so make deck and the crossed-corner runs see the
   failure.

7.22 Operating-point repairs that were taken back
   Lowering therm_dec's cascode bases 0.2 V below vcc, through the level-shift followers' 1.2 mA in
   150 ohm, lifted the off cascode at cold from Vce 0.288 to 0.527 V in the lane window (lane_op,
   schematic). Its review (design review, section 8) showed that the followers' Vce became their
   Vbe less the drop, 0.449 V at a t1 edge at slow, so that a vccd 49 mV below vcc takes them under
   0.4 V, and the change was withdrawn. Slicer X's slave track pair at Nx=2, with larger
   neutralisation capacitors, brought its Vbe at cold from 0.988 to 0.933 V, but slicer_threshold.sp
   then lost its operating point at tt from code -128 on, so it was not applied. Both misses stay in
   the pending list (hbt_oppoint).
