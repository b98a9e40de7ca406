======================================
CMOS deserialiser and word interface
======================================

1 Design
========

Each of the 17 lines at 2 Gb/s (16 data lines and the monitor) leaves the CML part through cml2cmos
and is taken 1:8 by a tree of three cmos_demux2 levels, 1 GHz, 500 MHz and 250 MHz. The 2 GHz clock
comes through an identical cml2cmos, and three cmos_div2 stages in a chain make the 1 GHz, 500 MHz and
250 MHz clocks. The 136 lines at 250 Mb/s and the 250 MHz word clock go to rx_core. Every device is
sg13_lv on vdd.

cmos_demux2 holds five C2MOS latches, a local clock inverter and one inverter that restores the
polarity of the three-latch path, 24 transistors in all. cmos_div2 is a true single-phase clock
flip-flop with its inverted output fed back, followed by a four-inverter buffer, 17 transistors in all.

2 Ports
=======

The ports of cmos_demux2 are listed below in order.

.. list-table::
   :header-rows: 1
   :widths: 12 15 73

   * - Port
     - Level
     - Function
   * - d
     - 0 to vdd
     - serial data from cml2cmos or from the previous level
   * - ck
     - 0 to vdd
     - half-rate clock, about 7 fF
   * - q0
     - 0 to vdd
     - earlier bit, sampled on a rising edge of ck
   * - q1
     - 0 to vdd
     - later bit, sampled on the falling edge that follows
   * - vdd, vss
     - 1.2 V, 0 V
     - supply

The ports and the parameter of cmos_div2 are listed below in order.

.. list-table::
   :header-rows: 1
   :widths: 12 15 73

   * - Port
     - Level
     - Function
   * - ck
     - 0 to vdd
     - input clock, about 15 fF
   * - q
     - 0 to vdd
     - input clock divided by 2, toggles on the rising edge of ck
   * - vdd, vss
     - 1.2 V, 0 V
     - supply
   * - drive
     - parameter
     - output driver size, one unit for each 85 fF of clock net including the clock pins on it
       (default 2)

The divider has no reset. Its phase is set by an initial condition on the internal node state, which
q follows, for example ``.ic v(xdivider.state)=0``. In the lane the 1 GHz, 500 MHz and 250 MHz
dividers use drive = 2, 3 and 5 for 17 lines.

3 Clock edges and bit order
===========================

Both outputs of cmos_demux2 change on the falling edge of its ck, and cmos_div2 toggles on the rising
edge of its ck. Each level therefore samples the output of the level before it near the middle of
its bit. The data at the d pin of the first level must change on the rising edge of the 2 GHz clock
at the ck pin of the first cmos_div2. In the lane this sets the input polarity of the clock cml2cmos.
The first level samples about 260 ps after that edge at tt, because the delay of the first divider
is chosen for it.

Within one line, the word output reached through the first level output a, the second level output b
and the third level output c (0 for q0, 1 for q1) carries bit a + 2b + 4c of each group of eight,
where bit 0 is the earliest. The benches below confirm this order against PRBS7.

4 Word interface
================

The word clock is q of the 250 MHz cmos_div2, which also clocks the third level. rx_core must capture
the 136 lines on the rising edge of the word clock. The third level launches its outputs on the
falling edge, half a period (2 ns) away, so the capture is free of a hold race without any delay
matching inside rx_core.

The delays of the line changes after the rising edge of the word clock are given below. They are
measured at the rx_core pins (each line loaded with 20 fF of estimated wire and a 5 fF gate) against
the word clock at the divider output, over all line changes of the run. Hold is the minimum delay,
and setup is the 4 ns period less the maximum delay. Every figure is from the schematic, with the
cmos_deser8 testbench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Minimum delay
     - Maximum delay
     - Hold
     - Setup
   * - tt
     - 2.24 ns
     - 2.27 ns
     - 2.24 ns
     - 1.73 ns
   * - slow
     - 2.33 ns
     - 2.38 ns
     - 2.33 ns
     - 1.62 ns
   * - fast
     - 2.17 ns
     - 2.20 ns
     - 2.17 ns
     - 1.80 ns
   * - cold
     - 2.33 ns
     - 2.36 ns
     - 2.33 ns
     - 1.64 ns

An insertion delay of the clock tree in rx_core reduces the hold figure and adds to setup by the same
amount. The flow's constraints take the minimum and maximum delays above as output delays of
the lines relative to the word clock.

5 Sampling margins
==================

The cmos_window testbench moves the 2 Gb/s data against the 2 GHz clock at the first level and
finds by bisection, in 11 ps steps, how far it can move each way with every first-level bit still
correct. Each run checks 54 to 56 bits after an 8-bit alignment, a part of the PRBS7 period. The
figures are from the schematic with cmos_window. The margin is the smaller side, and the planned
margin at the slow corner is at least 100 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Data earlier by
     - Data later by
     - Margin
   * - tt
     - 230 ps
     - 153 ps
     - 153 ps
   * - slow
     - 131 ps
     - 208 ps
     - 131 ps
   * - fast
     - 295 ps
     - 109 ps
     - 109 ps
   * - cold
     - 142 ps
     - 197 ps
     - 142 ps

Data that reaches the lane later than the 2 GHz clock edge (the clock to output delay of the CML
1:2 and the cml2cmos data to clock mismatch) uses up the "later" column, so that side is the one to
watch at the fast corner.

The later levels have half a bit or more of room. The table below gives, from cmos_deser8, the
shortest time from a data change at each level's d pins to the next sampling edge, and from a
sampling edge to the next data change, both at the 50 % points, with the number of bits compared
at the 250 MHz outputs and the errors found.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level 1 change to edge
     - Level 1 edge to change
     - Level 2 change to edge
     - Level 2 edge to change
     - Level 3 change to edge
     - Level 3 edge to change
     - Bits, errors
   * - tt
     - 257 ps
     - 230 ps
     - 613 ps
     - 345 ps
     - 1143 ps
     - 815 ps
     - 176, 0
   * - slow
     - 360 ps
     - 126 ps
     - 653 ps
     - 281 ps
     - 1196 ps
     - 746 ps
     - 176, 0
   * - fast
     - 191 ps
     - 299 ps
     - 583 ps
     - 377 ps
     - 1103 ps
     - 860 ps
     - 176, 0
   * - cold
     - 345 ps
     - 141 ps
     - 651 ps
     - 299 ps
     - 1192 ps
     - 758 ps
     - 176, 0

6 Testbenches, current and run time
===================================

cmos_deser8 runs one line of the 1:8 with the full divider chain from a 2 GHz clock and 2 Gb/s PRBS7,
each driven through a stand-in of the cml2cmos output stage with 30 ps source edges. The other 16
lines are present as one instance per tree position with m = 16, so every clock net carries its full
load, and estimated wire loads are placed on every net. It compares the words read at the rising edge
of the word clock with the PRBS7 and prints the figures of sections 4 and 5. cmos_window holds the
first level and the first two dividers with the same loads.

The supply current and the CPU time of the cmos_deser8 transient are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - One line, 7 cmos_demux2
     - Three cmos_div2
     - Transient CPU time
   * - tt
     - 104 uA
     - 1.08 mA
     - 192 s
   * - slow
     - 95 uA
     - 1.00 mA
     - 172 s
   * - fast
     - 112 uA
     - 1.18 mA
     - 222 s
   * - cold
     - 94 uA
     - 1.00 mA
     - 158 s

The transient of cmos_deser8 covers 104 ns with about 430 MOS devices. A hand run of an earlier and
larger version of the testbench (about 880 devices) spent about 13 us per device and Newton iteration
loading the PSP model at tt, so the 2856 devices of the 119 cmos_demux2 in the lane add about 35 ms to
each of its iterations.
