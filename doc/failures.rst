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

1.5 Define arguments read as vectors
   In an ngspice define, an argument named like an existing vector (here b) reads the vector. The
   arguments now carry names that no node has.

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

3.6 Dividers that a temperature sweep cannot carry
   At slow the decks with CML dividers found no DC solution without their .ic, not even at 26 C,
   so a temperature continuation could not start them. A chain of short transients from -20 C
   ran, but it carried self-heating states from the cooler step and gave a clock current 1.5 mA
   too high. With the divider levels taken from the corner's vcc, the held dividers converge
   directly at 110 C, so div_toggle.sp, clk_chain.sp and deser_cml_chain.sp run without a
   continuation. The decks had forced 2.5 V and 2.2 V at every corner, 125 mV above vcc at slow
   and cold.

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

4.8 Neutralisation capacitors under the MIM rules
   The slave's 0.8 um neutralisation MIMs broke MIM.a (width at least 1.14 um) and MIM.f (area at
   least 1.30 um2), and the master's 1.14 um MIMs broke MIM.f, since a 1.14 um square is 1.2996
   um2. The hysteresis at tt fell steadily as the slave's capacitors grew (3.4 mV at 1.1 fF, 0.8
   mV at 3.6 fF), so 1.5 um squares (3.6 fF) were kept, with clock to output unchanged at about
   12 ps. The master's capacitors are 1.145 um squares.

4.9 Threshold deck without a summary
   slicer_threshold.sp used sum(), which ngspice 45 does not have, so it printed empty figures
   and exited with status 0. It now sums as count times mean and ends with an error status on a
   failed operating point, sweep or measure.

4.10 Slicer timing deck with a fresh start per amplitude
   slicer_tran.sp swept once per input amplitude, which meant 14 fresh operating points a run,
   and one failed at each hot crossed corner. Bit 0 now sits at zero input, so one temperature
   sweep serves every amplitude, and the deck writes one expanded deck per amplitude before any
   of them is loaded, because a reset reloads the last deck read. Its temperature sweep steps by
   a sixteenth of the span, which binary arithmetic holds exactly. A tenth of the span stopped
   one point short.

4.11 slicer_op without a start at ff with the high supplies
   slicer_op.sp finds no operating point for its third condition (input common mode vcc - 0.30 V,
   clock low) at fast and at fast_hot_high. The temperature sweep's first point at 26 C fails in
   the preamp input pair after gmin and source stepping, although the same deck starts at the
   low supplies. A reset before each condition did not help (hand runs on fbc0570). The cause is
   not found, and the row stays pending (slicer_op_start).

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

6.8 Compensation capacitor over the MIM area limit
   The shifter's compensation was one 89 um MIM square (7921 um2), over MIM.g's 5625 um2 per
   device. It is now two 63 um squares in parallel, and make unit checks every cap_cmim of the
   circuits against MIM.a, MIM.f and MIM.g.

6.9 Shifter cascodes over the sg13_lv limit
   With their wells on vs, the source cascodes saw 1.80 V gate to well at fast and 1.45 V drain
   to well with signal, against the 1.32 V rule for sg13_lv. Each now sits in its own well on its
   source. The worst sg13_lv pair of the shifter is then the source device's gate drive, 1.305 V
   at fast (shift bench, 20 samples).

6.10 Cascode-gate sink with the shifter disabled
   With en low, the parked cascode-gate line pulled the sink's drain through its resistor to a
   1.5 V far end, 1.50 V above the lv sink's source and bulk at fast. An hv switch driven by the
   enable level shifter now sits above the sink, and the worst lv pair with en low is 1.308 V
   (hand run at fast).

6.11 Replica common mode in the return-loss bench
   The term_cal replica draws about 75 uA from its centre-tap input, which no high-value divider
   on the pads can carry. A buffer whose pmos output device could not turn off, a 120 uA pull-up
   that ran short at slow (output 187 mV low), a mirror at L = 1 um with 7.5 mV of offset that
   flipped the slow code, and divider arms of 400 kohm that added 0.2 dB through the rhigh
   substrate capacitance were each met. The bench now has 40 kohm rhigh arms, a 240 uA pull-up,
   an nmos sink and a 16/4 um mirror, holds the replica within 3 mV of the pads at every corner,
   and voids its figure beyond 10 mV.

6.12 Standing sink too small at 110 C with fast HBTs
   rx_bias sets vref to Vbe plus a fixed drop, so vref falls to 1.206 V with ff and bcs at 110 C.
   A 1.5 V far end must then be pulled down by about 0.3 V through Rs, while the 0.28 mA sink gave
   only 0.22 V. The source devices turned off, the error reached 75 mV and cm_ok fell, and at tt
   and 110 C the loop gain was 27 (shift deck with rx_bias's vref, schematic). The shift bench had
   hidden it by holding vref at 1.33 V. The sink is now 0.58 mA from four unit copies per side
   behind 1 kohm, the bench takes vref from rx_bias, and the loop gain is at least 233 at every
   locked and crossed corner (233 at fast_hot).

6.13 Input offset from the shift current mismatch
   The source devices (48 by 0.13 um) and the single sink device per side are unmatched current
   sources into Rs, so their mismatch appears as a differential offset at the CTLE input: 29 mV rms
   with a 0.3 V far end and 10 mV rms with 1.5 V (20 seeds at tt, schematic). A doubled sink of
   two devices per side raised them to 36 and 19 mV rms, because the kit draws one area error per
   HBT instance. Source devices of 96 by 0.26 um with four sink copies per side gave 18 and 8 mV
   rms, but they raised the attenuator's DC gain from 0.923 to 0.945 and moved the link model's
   drift threshold at tt from 7.7 to 10.4 mV, over its 10 mV row (sign-off run on 18e7956). The
   source devices went back to 48 by 0.13 um, which gives 8.1 mV (model at tt, signoff sim on
   850ef80), and the offset stands at 36 and 13 mV rms with the four sink copies. The slicer
   thresholds are trained on the signal, so the offset costs DAC range and CTLE headroom rather
   than eye.

6.14 term_cal comparator at a low common mode and 110 C
   With a 0.3 V far end the bridge nodes sit near 0.18 V, and at 110 C with ff devices the
   comparator read high at -0.56 mV of bridge difference. Its gain stage was sized against a fixed
   10 uA load for one tail current, and the tail runs higher when the pair's source sits low, so
   the trip point moved with the common mode. The search then left 93.9 ohm at ff_wcs_hot. The gain
   and decision stages now weigh each device against copies of the load, so the trip point stays
   at zero difference whatever the tail current, and a wider load keeps the pair saturated down to
   a 0.15 V input. Every crossing and locked corner now picks 96.0 to 103.2 ohm over the far ends
   and the rcal band (term_cal, schematic).

6.15 cm_ok low over a whole die under mismatch
   cm_ok is low in 4 to 6 of 20 kit mismatch samples at each locked corner while the common-mode
   error stays inside its 30 mV row (shift in the sign-off run on 850ef80, schematic). The window
   detector's own mismatch moves its 20 mV edges by several mV, so on such a die cm_ok can stay low
   at every far end from 0.3 to 1.5 V, and POWER, which waits for cm_ok, ends in FAIL. The
   documents had stated the far-end range without this exception; they now state it for nominal
   devices. A trial with sixteen amplifier devices per side still left 5 of 20 samples low. Not
   mended (pending row cm_ok_mismatch).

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

5.10 Decoder testbench at cold
   therm_dec_tb.sp finds no operating point at cold, and the temperature continuation cannot
   help, because its first point at 26 C on the wcs card fails as well (in the t1 follower). The
   deck stays without an operating point at cold, and deser_cml_chain.sp, which holds the
   decoder, runs there.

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

7.18 Block decks at 110 C
   No block deck with powered npn13G2 latches found an operating point at 110 C, so the lane
   bench stopped at slow in its slicer DAC deck and bench model stopped at its 110 C drift
   points. The cause is the simulator's start, not the circuit. ngspice's VBIC model starts every
   junction at a critical voltage computed from the card's nominal saturation current, and at 110
   C the true saturation current is about 1.2e4 times larger, so each junction starts 0.31 V
   high. The first Newton iterate then carries hundreds of amperes and the self-heating node runs
   to NaN, so direct Newton, source stepping (whose zero-supply solve starts the same way) and
   the transient operating point fail. The earlier reading of this section, a latch state met on
   the way of gmin stepping, described what followed the bad start. The block decks of the lane
   and model benches now start in two passes. Pass 1 runs the deck at 27 C, sweeps the
   temperature from 26 C to the deck's own so that every point starts from the one before, and
   writes the last point with wrnodev. Pass 2 runs at the deck's temperature and reads those node
   voltages as .ic lines, and again as .nodeset lines for the AC, noise and DC analyses, which
   ignore .ic. Each drift point has its own two passes, because the supplies step between points.
   The lane bench then ran to its end at slow and bench model at slow, cold and tt (sign-off runs
   of the lane and model benches, schematic). slicer_op.sp and slicer_tran.sp start the same way
   in one ngspice run, and run at slow and at the hot crossed corners.

7.19 Block deck starts at 27 C and -20 C
   The first operating point of a slicer group deck is fragile at any temperature. At tt the
   slicer-delay deck converged with its input common mode at 2.06604 V (the lane's own) and at
   2.060 V, but failed at 2.06601 V and 2.070 V, and a sweep from 27 C failed where one from 26 C
   converged. In bench model the DAC point at -20 C failed from 26 C and from 25 C. Each point
   after a deck's first now starts with that deck's last converged state as node sets, and a
   start that still fails is tried again from 25, 24 and 23 C. With this every drift point ran at
   slow, cold and tt. At 95 % supply the DAC deck had read thresholds about 35 mV off because its
   input jumped 100 ps after the code switch while the DAC takes about 200 ps to settle there.
   The input now waits 0.5 ns and the thresholds are read inside the two ramp windows only. The
   supply steps set the parameters vdd and vcc themselves with alterparam and reset, so that
   every part written in them follows. The DAC deck runs at the block decks' 2 ps maximum step,
   because its own 10 ps step made a fast mode of the clock buffer's followers and their slicer
   load numerically unstable.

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

7.23 Offset residual that could not fail
   The offset deck bisected the residual over plus and minus 8 mV and read a trip point outside
   that range as 7.875 mV, so a copy with the trim code moved by 12 codes (about 19 mV) passed.
   The search now steps out from zero to the DAC's full scale of 409.6 mV, then bisects to 0.2
   mV, and a trip point at either end or a trim code at either end voids the run. make unit runs
   the deck on copies with a planted input offset of 20 mV (read 20.8 mV) and of 500 mV (no
   figure, error status).

7.24 Offset deck start under mismatch
   ngspice solves the first two points of a DC sweep afresh, and a fresh operating point of the
   offset deck fails in a few percent of mismatch draws, each start temperature failing other
   samples (five of 20 at tt from a direct start at 27 C, one from 26 C, four from 0 C, one from
   -20 C). A temperature sweep from -50 C with a 1 Mohm shunt and a gmin of 1e-10 in the sweep
   alone ran all 80 sample-corners. The deck's own shunt and gmin are set back before pass 2. A
   100 kohm shunt collapsed the bias line, and the slicer then started in a state that it kept
   for the whole run, so it was not kept.

7.25 Trim at slow and cold
   With each trim code held three clock cycles, 7 samples at slow and 9 at cold ended their trim
   at code -129 with residuals of 178 to 211 mV, because the slicer had not followed the first
   large code steps. Each code is now held five cycles, and the worst residuals are 5.5 mV at
   slow and 6.7 mV at cold.

7.26 HBT figures read before thermal steady state
   lane_op read the junctions 0.5 to 1.0 ns after the deserialiser's supply ramp, about a fifth
   of the card's thermal time constant. The lane bench now saves every HBT from 25.6 to 27.5 ns
   of its own transient. Read there, the decoder cascode at cold sits at Vce 0.466 V instead of
   0.288 V, and the worst devices at cold are the 8 GHz buffer followers (Vbe 0.978 V), the
   shifter amplifier (Vce 0.324 V) and the 2 GHz demultiplexer track devices (Vce 0.383 V). When
   a transient aborts, ngspice prints each meas as 0 at time 0, so the report rejects any extreme
   whose instant lies outside its window.

7.27 Vanishing step at a source corner
   With a 4 ps maximum step the lane at fast stopped at 0.59997 ns with a step of 5e-24 s in the
   shifter amplifier. The step before had ended 0.03 ps short of the corner at the end of the
   deserialiser's supply ramp, and ngspice then forces a step onto that corner, which did not
   converge. With a smooth ramp the same happened 0.02 ps before a transmitter corner at 1.0625 ns.
   ``.option minbreak`` changed nothing in this ngspice. The transmitter pattern and the supply
   ramps are now behavioural ``pwl(time, ...)`` sources with the same corners, which set no
   breakpoints, and the lane runs at 4 ps at every corner with 0 symbol errors in 256 (hand runs of
   the lane deck on the trained codes, schematic). At slow the same 4 ps deck took 19.5 % fewer time
   points than with the piecewise-linear sources. The failures of 7.10 at 5 ps may share this
   cause; 5 ps has not been run with the new sources.

7.28 Slicer thresholds by DC sweep
   To cut the cost of bench model, the DAC deck's ramp transient was replaced by DC sweeps of the
   input with the clock held still. The deck lost its operating point when the code switched inside
   a sweep, with smooth code bits and with the input on either side of both thresholds. One sweep per
   code nested in the temperature start converged at 27 C (45 CPU-s a point) but needed gmin
   stepping at every point at -20 C and then failed (hand runs of model_params at tt, schematic). The thresholds stay with the ramp transient.
   At tt the DC sweep read an offset 1.45 mV below the transient's and a step 0.48 % smaller; the
   up and down ramp crossings differ by the same 2 mV at both codes, which points to a settling
   tail after the code switch rather than preamp delay. Neither is mended.

7.29 term_cal sweep by gmin stepping
   Every code of the term-sense sweep flips one of term_cal's cross-coupled level shifters, and
   Newton cannot follow that from the previous code, so each code goes through gmin stepping. A
   larger itl2 (400), a gminfactor of 100, a falling code order and a transient through the codes
   did not help. The deck holds no npn13G2, so it now runs without the temperature start, with all
   supply points of a temperature in one run; the values did not change (largest difference 5e-5
   mV against the committed tt parameter file, hand run of model_params at tt, schematic).

7.30 Failed starts that cost minutes
   After direct Newton, gmin stepping and source stepping had failed, ngspice ran its transient
   operating point and carried on with the rest of the deck, which the bench then rejected. A failed
   26 C start of the slicer-delay deck cost about 350 CPU-s that way (hand run of the lane bench's
   block runs at tt, schematic). The block runs now stop at the
   first failed analysis (``strict_errorhandling``) and skip the transient operating point, so the
   retry from the next start temperature begins at once.

7.31 Back-feed into an unpowered deserialiser supply
   With vccd at 0 V, each slicer output into a decoder follower base forward-biases that device's
   base-collector junction. It carries 4.1 mA at tt, clamps the output about 1.1 V below vcc, and
   the lane sends 19.2 mA from vcc into vccd (backfeed_dc.sp, operating point, schematic). With vccd
   open it floats to 0.94 to 1.04 V. The fix is the board rule that vccd is tied to vcc and never
   lags it.

7.32 Decoder saturation with vcc above vccd
   With vcc 0.25 V above vccd, the thermometer inputs reach the decoder's upper pair 0.25 V higher
   while its loads sit 0.25 V lower. The pair saturates (Vce -0.08 V at 110 C, 0.07 V at -20 C) and
   the demultiplexer clock pairs lose 0.25 V, although decoding stays free of errors
   (supply_skew.sp, schematic). The fix is to feed vcc and vccd from one source, and the bound on
   their difference is not yet stated in the datasheet.

7.33 Mismatch samples of the slicer threshold deck
   With the kit's mismatch models, the static threshold deck of one slicer found no operating point
   at seeds 13 and 15, and a four-slicer version none at seed 1, even with a 10 Gohm shunt on every
   node. The DAC gain sigma that the link model draws (1.62 %) was therefore measured on th_dac with
   its degeneration resistor, an operating-point deck that ran at all 20 seeds (make dac-gain-sigma),
   and checked against the 18 slicer samples that ran (1.41 %).

7.34 Larger steps and looser tolerances in the lane deck
   Without source breakpoints the lane deck was run at fast on the trained codes of the last
   sign-off run with a larger maximum step. At 5 ps it stopped at 28 ps, after 1414 Newton
   iterations on its last time point, and at 6 ps at 1.61 ns. abstol at 1e-10 in place of 1e-12
   left the run as it was (7204 time points and 49859 iterations against 7201 and 50413, the same
   eyes, 3205 CPU-s on a lightly loaded machine), and Gear integration ran 35 % slower than the
   trapezoidal rule over the same stretch, so it was stopped at 7 ns. The deck stays at 4 ps with
   the default tolerances (hand runs of lane_bench --trained, schematic).

7.35 Sampling instant at a 4 ps step
   With the slicer-delay deck's largest step raised from 2 to 4 ps, the pooled instant moved by
   +1 ps at 7 of the 9 drift points at tt (-4.16 to -3.16 ps), and drift_threshold_error rose from
   7.63 to 8.63 mV (schematic, signoff sim model at tt). The trials are 1 ps apart, and the trial
   nearest the instant decides by a few tens of mV, so the step's timing error tips it. Three
   trials per slicer in place of five, and two slicers in place of four, moved the -20 C point the
   same way. With two slicers the clock edges came 1.1 ps earlier through clk_buf's lighter load.
   The deck keeps its 2 ps step, its 20 trials and its four slicers.

7.36 Slicer input window with one slicer
   With one slicer in the DAC deck, the input window's equivalent width fell from 25.75 to
   24.59 ps at tt, because the pole of the 50 ohm bench source with the input load of four
   slicers is part of the window (schematic, bench model at tt). The AC run now has a four-slicer
   deck of its own, which gives 25.75 ps again. The threshold runs read the input at the slicer, and one slicer moves their
   offsets by at most 0.023 mV and the DAC step by 0.04 %.

7.37 Level sweep from level 0
   A front-end drift deck at -20 C with its level sweep split into 0 to +3 V and 0 to -3 V still
   needed gmin stepping at its first point, although an operating point at the same input
   converged in 10 iterations, and ngspice then aborted with a corrupted heap (schematic, hand
   run). The deck keeps its
   single -3 to +3 V sweep after the AC analyses.

7.38 term_cal table by DC sweep
   Each code step of the DC sweep flips one cross-coupled level shifter in term_cal, which Newton
   can't follow, so every code took a dynamic gmin stepping (about 400 iterations, 6324 for one
   table). The codes now step in a transient with a 400 ns hold (2973 iterations; term_sense deck
   by hand, schematic). The readings
   agree with the sweep within 3 uV at tt at -20 C and 110 C, the table moved by at most
   0.0044 mV over the four corners, and no term code changed.

7.39 Repeated start failure
   When the one-run start of a temperature group failed at its first point, that point was tried
   alone again from 26 C, which is the same deck, and failed the same way (about 31 CPU-s at tt in
   bench model, schematic).
   The first point now goes straight to 25 C, and points that had already reached temperature
   keep their start.

7.40 A code register that does not remove the carry glitch
   A trial copy of th_dac took a latch per code bit on the word clock (review C3). A latch open
   while the word clock is low sat closed at the lane's operating point, because the divider leaves
   the word clock high there at tt (1.2 V, first fall at 3.85 ns), and the lane found no operating
   point. Latches that close on the rising edge and reopen about 1 ns later let the lane start and
   run at tt with 0 errors in 256 symbols and the same cost (7160 time points, 5.34 iterations per
   point), but with their keepers slicer_threshold found no operating point at tt, and without
   keepers the lane found none. The register also missed its purpose: with the latches held open
   and the lines aligned, th_dac left the range of codes 127 and 128 by 90 steps at tt, and with the
   latches running by 149, because the aligned edges are sharper (schematic, a threshold-step deck
   and lane_bench --trained at tt on the trial copy). The register was not kept.

8 Logic
=======

8.1 Level loop arithmetic in one word clock
   The outer thresholds, M and X were computed from the medians in a single clock (mid, outer,
   the multiplication by 683, trim, saturation and the dead-band compare), about 14 ns of logic
   against the 4 ns word clock. The stock flow missed timing by 9.18 ns at slow and added 6,376
   repair buffers. The arithmetic now runs over word clocks inside the uncounted words. X and M
   step as running sums, U and L pass through a carry-save stage and reach their ports three
   clocks after a step, and the time-out and density decisions are precomputed. make timing gives
   +0.073 ns at 4 ns on the slow Liberty after synthesis, and the trained codes did not move.

8.2 LEVEL's verdict on a line with one level
   On a silent line, a constant symbol or an alternating pattern, slicer X sees one level and each
   step of its loop is all or nothing. LEVEL judged the span on medians still slewing from a coarse
   jump, so the cause depended on timing (9 or 13 for a silent line, 12 or 8 for a constant symbol).
   LEVEL first counted a median that had not turned twice in the fine gear as no level. That failed
   healthy links whose bottom median crept by a fraction of a code a window and so turned only once
   (seed 13 at the nominal swing, and every seed tried from 1.10 to 1.25 times the swing, Verilated
   rx_core on the tt parameter file). The verdict now rests on the last fine window of each median:
   a window whose decisions all fell on one side has found no level, which gives cause 9. The logic
   bench trains healthy links at five swings from 0.8 to 1.6 times the pulse and at that seed. In
   the coarse gear a code may pass its end by one coarse step (112 codes) before cause 8.
