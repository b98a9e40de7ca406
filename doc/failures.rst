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
