=================================
ESTIQ PAM4 receiver slice
=================================

1 Design
========

ESTIQ is a DC-coupled PAM4 receiver slice at 16 GBd (32 Gb/s) on IHP SG13G2. The data path is CML
on npn13G2 HBTs from vcc = 2.5 V. Bias, control and the CMOS deserialiser use sg13_lv devices from
vdd = 1.2 V. A wide-range common-mode shifter after the LVDS receiver technique takes a far-end
transmitter at any common mode from 0.3 to 1.5 V.

The signal enters through the pads and a 100 ohm rsil termination, passes the common-mode shifter and
a one-stage degenerated HBT CTLE, and is sliced by three CML master-slave slicers (U, M, L) whose
thresholds come from current DACs. A CML Gray decoder gives MSB = t2 and LSB = t1 AND NOT t3. Each bit
is demultiplexed 1:8 in CML, converted to CMOS at 2 Gb/s, and taken 1:8 again by CMOS flip-flops to
250 Mb/s. A fourth slicer (X) monitors the signal level, and one decision in eight is kept. The clock
is a 16 GHz bench clock, buffered and divided by CML and then CMOS stages down to the 250 MHz word
clock.

2 Supplies and corners
======================

Four corners are used by every bench. The far-end common mode is part of the corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - res, cap, hbt
     - vdd
     - vcc
     - Temperature
     - Far-end CM
   * - tt
     - tt
     - typ
     - 1.20 V
     - 2.500 V
     - 27 C
     - 0.9 V
   * - slow
     - ss
     - wcs
     - 1.14 V
     - 2.375 V
     - 110 C
     - 1.5 V
   * - fast
     - ff
     - bcs
     - 1.26 V
     - 2.625 V
     - -20 C
     - 0.3 V
   * - cold
     - ss
     - wcs
     - 1.14 V
     - 2.375 V
     - -20 C
     - 0.3 V

Every HBT is held to Vce at most 1.4 V at fast and at least 0.4 V at cold, and to Vbe at most
0.96 V at cold. No sg13_lv device sees more than 1.32 V between two terminals.

The slice has four supply pins. The deserialiser (therm_dec, the CML 1:8 and the monitor retiming,
the data converters and the CMOS 1:8) sits on its own pins so that its switching current stays off
the front end's supply network. The word-clock path (the clock converter and the CMOS dividers) stays
on vcc and vdd, so that the word clock runs whenever vcc, vdd, iref and the 16 GHz clock are present.

.. list-table::
   :header-rows: 1

   * - Pin
     - Nominal
     - Blocks
     - Rule
   * - vcc
     - 2.5 V
     - pads, front end, rx_bias, slicers, clk_buf, CML dividers and their buffers, clock converter
     - within 5 %
   * - vdd
     - 1.2 V
     - front-end and bias control, DAC switches, CMOS dividers
     - within 5 %
   * - vccd
     - 2.5 V
     - therm_dec, cml_demux2, data cml2cmos
     - from the same source as vcc, tied on the board; must never lag vcc
   * - vddd
     - 1.2 V
     - data cml2cmos, cmos_demux2
     - within 5 %
   * - vss
     - 0 V
     - all
     -

Every crossing from the vcc domain into the vccd domain ends at an HBT base. With vcc up and vccd at
0 V those base-collector junctions conduct and about 23 mA flows from vcc into vccd (lane operating
point at tt, schematic), so vccd must come up with vcc. The lane bench starts with vccd and vddd at
0 V at its operating point and ramps them from 0.1 to 0.6 ns. That is a simulation start, because the
whole lane has no operating point that ngspice finds with the deserialiser powered, and not a
product sequence.

3 Block interfaces
==================

3.1 Signal levels
-----------------

Blocks connect through the four signal classes below. A block that needs another level makes it with
its own emitter followers.

.. list-table::
   :header-rows: 1

   * - Class
     - Common mode
     - Swing
     - Used for
   * - H (data)
     - vcc - 0.15 V
     - 0.3 V single-ended
     - slicer, decoder, divider and demultiplexer outputs; every CML data input
   * - L (clock)
     - one Vbe below H, about 1.5 V at tt
     - 0.25 V or more single-ended
     - clk_buf and cml_clkbuf outputs; every latch clock input
   * - analog
     - vcc - 0.45 V
     - up to 400 mV differential
     - CTLE output into the four slicers
   * - CMOS
     - rail to rail on vdd
     -
     - cml2cmos outputs, the CMOS deserialiser and all control inputs

3.2 Bias
--------

rx_bias takes the 100 uA bench reference current and makes three tail-bias nets, each the gate of a
diode-connected unit device (sg13_lv nmos, 4 um by 0.5 um) at 100 uA. Each block sets its tail
currents as multiples of that unit. The clock net ib_clk has no enable, so the clock path and the
word clock run whenever the reference current and the bench clock are present. The data net ib_data,
the DAC net ib_dac and vref are pulled down while en is low. vref is a Vbe(T) + I R replica of the
CTLE input operating point.

3.3 Ports
---------

The leaf blocks and their ports are listed below. Differential nets end in p and n.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - rx_pad
     - pad vcc vss
     - pad metal and the kit's ESD diodes, 150 fF
   * - rx_term
     - padp padn r0 r1 r2 r3 vcc vdd vss
     - 100 ohm rsil termination with 15 thermometer segments decoded from the 4-bit code
   * - cm_shifter
     - padp padn inp inn vref ibias en cm_ok vcc vdd vss
     - common-mode shifter with error amplifier and push-pull regulator
   * - ctle
     - inp inn outp outn ibias cal pk0 pk1 vcc vdd vss
     - degenerated HBT CTLE with 2-bit peaking
   * - th_dac
     - d0 .. d8 ioutp ioutn iref vcc vdd vss
     - 9-bit signed threshold current DAC
   * - clk_buf
     - cinp cinn ckp ckn ibias vcc vss
     - 16 GHz termination and buffer
   * - cml_div2
     - ckp ckn qp qn ibias vcc vss
     - static CML divider by two
   * - cml_clkbuf
     - inp inn outp outn ibias vcc vss
     - buffer of one divided clock net
   * - therm_dec
     - t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn ibias vcc vss
     - CML Gray decoder
   * - cml_demux2
     - dp dn ckp ckn d0p d0n d1p d1n ibias vcc vss
     - CML 1:2 on a half-rate clock
   * - cml2cmos
     - inp inn out ibias vcc vdd vss
     - CML to 1.2 V CMOS converter
   * - cmos_demux2
     - d ck q0 q1 vdd vss
     - CMOS 1:2
   * - cmos_div2
     - ck q vdd vss
     - CMOS divider by two
   * - rx_bias
     - iref en vref ib_clk ib_data ib_dac vcc vdd vss
     - bias nets and the CTLE input reference

The parents are rx_frontend (rx_term, cm_shifter and ctle), slicer (a preamp and two latches around
its own th_dac) and rx_lane (the whole slice).

4 Termination
=============

Each main arm of rx_term is an rsil resistor in series with an rhigh resistor of about the same
value. rsil rises by about 3100 ppm/K and rhigh falls by about 2300 ppm/K, so the untrimmed
termination spans only 106 to 153 ohm over process, temperature and far-end common mode, where
rsil alone spanned 98 to 207 ohm. Fifteen segments in parallel with the arms trim it down to
100 ohm. Segments 1 and 2 carry half weight, for finer steps where the fast corner lands, and
segments 3 to 15 are about 160 ohm rppd pairs. Each segment is switched at its differential
midpoint by an sg13_lv PMOS whose well sits on the centre tap, beside an sg13_hv NMOS that carries
the segment at a low common mode. The PMOS gate rails are divided from the centre tap by rhigh
resistors, on at a quarter of the tap voltage and off 0.4 of the way from the tap to vcc, so no
sg13_lv terminal pair exceeds 1.264 V with the pads at the top signal level.

The code r3..r0 arrives in Gray code from rx_core, and a tree of two-input gates decodes it directly
into the thermometer code. A single-line change therefore switches exactly one segment, and every
gate has at most one input that such a change can move, so no other segment glitches.

The table below gives the termination at codes 0 and 15 and the code that term_cal picks at each
corner's own far-end common mode, from the rx_term code table and term_cal testbenches
(benches/blocks/rx_term_table.sp and term_cal.sp, schematic, rcal nominal). Over far ends from 0.3
to 1.5 V, code 0 stays at 106.2 ohm or more and code 15 at 92.7 ohm or less at all four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Picked code
     - Code 15
   * - tt
     - 128.8 ohm
     - 5 (103.0 ohm)
     - 68.6 ohm
   * - slow
     - 152.4 ohm
     - 10 (100.0 ohm)
     - 84.0 ohm
   * - fast
     - 106.6 ohm
     - 2 (99.5 ohm)
     - 53.5 ohm
   * - cold
     - 148.7 ohm
     - 7 (101.3 ohm)
     - 71.1 ohm

A code step moves the termination by 3.3 to 3.5 % where the code lands at fast, 3.8 % at slow,
4.8 % at tt and up to 5.6 % at cold. The search keeps the highest code still above rcal, so the
termination can sit up to one step high (design review, section 7). The off capacitance is 36.8 to
37.9 fF per side at code 0, over the plan's 25 fF for everything on the pad beyond pad and ESD.
Return loss at the picked code is -10.84 dB at tt, -10.45 dB at slow, -11.48 dB at fast and
-10.49 dB at cold (benches/blocks/rl.sp by hand, schematic), against the -10 dB row.

The common-mode shifter uses Rs = 800 ohm per side bypassed by Cb = 0.8 pF, and sense resistors of
52 kohm. The larger Rs keeps the largest shift current at 1.34 mA per side, so the source device and
its supply switch stay small on the pad. The error amplifier uses four parallel npn13G2 per side with
5 kohm of degeneration, and its loop gain is at least 250 over the corners (shift bench, schematic).

4.1 Termination calibration
---------------------------

term_cal holds a replica of one rx_term arm pair in which every resistor and switch of rx_term
appears five times in series, so the replica is 500 ohm where the termination is 100 ohm. It has
the same 15 segments, the same decoder, level shifters and gate rails, and it takes the same code
r3..r0 as rx_term. The top of the replica sits on the pad common mode (padcm), because the
on-resistance of the segment switches depends on it. A sink below the replica passes its current
into the external rcal resistor (500 ohm to vss), so the replica and rcal carry the same current,
about 75 uA at tt. A bridge of four equal 200 kohm resistors gives half the difference between the
replica drop and the rcal drop, and a comparator turns its sign into cmp. The comparator is an
sg13_lv pmos pair in its own well on a tail from vcc, since the bridge sits at half the pad common
mode (0.18 to 0.75 V).

cmp is high while the replica is above rcal. The termination is then too high, and the code must
rise, because each code step switches one more segment into the termination. rx_core sets the
code by a binary search of four steps from the top bit, keeping each bit while cmp is high, which
leaves the highest code whose termination is still above 100 ohm.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rcal
     - analog
     - external 500 ohm precision resistor to vss
   * - padcm
     - analog input
     - pad common mode, driven by a source that delivers the replica current
   * - r0 .. r3
     - input
     - termination code in Gray code, decoded as in rx_term
   * - iref
     - input
     - 20 uA reference current into a diode-connected sg13_hv nmos
   * - cmp
     - output
     - high while the replica is above rcal (CMOS, vdd)
   * - vcc, vdd, vss
     - supply
     - 2.5 V, 1.2 V and ground

The table below gives the code that the search picks at each corner with rcal at its nominal value
and 1 % either side, from the term_cal testbench (benches/blocks/term_cal.sp, schematic, pads and
replica at the pad common mode that the shifter leaves), and the termination at that code. The
gate rails of the replica are divided from padcm, because a current into the replica's own centre
tap would add about 1 % to the replica current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Picked code, rcal -1 %, nominal, +1 %
     - Termination at the nominal code
     - Codes over far ends 0.3 to 1.5 V
   * - tt
     - 5, 5, 5
     - 103.0 ohm
     - 5
   * - slow
     - 10, 10, 9
     - 100.0 ohm
     - 10 to 12
   * - fast
     - 2, 2, 1
     - 99.5 ohm
     - 1 to 2
   * - cold
     - 7, 7, 6
     - 101.3 ohm
     - 7 to 9

The replica follows rx_term within 0.75 % at every code, corner and far end. The bridge divides the
pad common mode, so a mismatch of one bridge resistor moves the trip point by a quarter of the pad
common mode times the mismatch. The kit gives 0.9 % (sigma) for one such rhigh resistor, 2.1 mV at
tt, several code steps, so the comparison must be rebuilt without the divider (design review,
section 5, E2). Mismatch runs of term_cal have not been made.

5 Word interface
================

The last CMOS stage launches the 136 lines on the edge of the 250 MHz word clock opposite to the one
on which rx_core captures, so the lines change half a period away from the capture edge. The launch
delays measured at each corner are given in the word interface note, and rx_core's input constraints
take their minimum and maximum.

6 Logic
=======

rx_core runs on the 250 MHz word clock and is described with its ports, registers, states, time-outs
and FAIL causes in the rx_core note. It captures the 136 lines on the rising edge of the word clock,
trains the slice through POWER, TERM, OFFSET, LEVEL and LOCK, and holds it in TRACK. Its threshold
codes leave in th_dac's own port format (d7 to d0 inverted with d8 set), and its termination code
leaves in Gray code, which rx_term and term_cal decode directly (section 4). The peaking code is a
register that the host writes.
The figures below come from the logic's own checks.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Synthesis
     - 13965 cells, no latch
     - ``make synth`` (Yosys with read_slang)
   * - Reset
     - 0 unknown outputs after reset
     - ``make reset-test`` (Icarus, all-unknown flops and eight random states)
   * - Logic bench
     - 14 cases, 0 failed checks
     - ``make logic-bench`` (Verilated rx_core in the link model, hand-made test parameters)
