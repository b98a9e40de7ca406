=================================
ESTIQ PAM4 receiver slice
=================================

1 Design
========

ESTIQ is a DC-coupled PAM4 receiver slice at 16 GBd (32 Gb/s) on IHP SG13G2. The data path is CML on
npn13G2 HBTs from vcc = 2.5 V. Bias, control and the CMOS deserialiser use sg13_lv devices from
vdd = 1.2 V. A wide-range common-mode shifter after the LVDS receiver technique takes a far-end
transmitter at any common mode from 0.3 to 1.5 V on nominal devices, at the locked corners and at
every crossing of section 2.1. With the kit's mismatch, cm_ok can stay low over the whole range on
some dies, and training then ends in FAIL there (section 4, pending row cm_ok_mismatch).

The signal enters through the pads and a 100 ohm rsil termination, passes the common-mode shifter and
a one-stage degenerated HBT CTLE, and is sliced by three CML master-slave slicers (U, M, L) whose
thresholds come from current DACs. A CML Gray decoder gives MSB = t2 and LSB = t1 AND NOT t3. Each bit
is demultiplexed 1:8 in CML, converted to CMOS at 2 Gb/s, and taken 1:8 again by CMOS flip-flops to
250 Mb/s. A fourth slicer (X) monitors the signal level, and one decision in eight is kept. The clock
is a 16 GHz bench clock, buffered and divided by CML and then CMOS stages down to the 250 MHz word
clock. clk_buf terminates it in 50 ohm per side to a centre tap that only a capacitor holds, so its
input pair takes its DC bias from the clock source: the benches drive it DC-coupled from 50 ohm per
side at a common mode of vcc - 0.3 V, with 0.3 V peak-to-peak single-ended swing at the matched load
(clk_source and clk_sine), and a source behind DC blocks or at a ground-referenced common mode
leaves the pair unbiased and gives no clock.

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

The plan bounds every HBT to Vce at most 1.4 V at fast and at least 0.4 V at cold and to Vbe at
most 0.96 V at cold, and every sg13_lv device to 1.32 V between any two terminals. The lane bench
in the sign-off run on 850ef80 (schematic) reads every HBT: at fast they keep their bounds (Vbe at
most 0.952 V, Vce 0.399 to 1.366 V), and at cold they do not, with Vbe 0.978 V in the followers of
the 8 GHz clock buffer and Vce 0.320 V in the shifter's error amplifier (pending row hbt_oppoint).
The sg13_lv bound is met at the four locked corners and the crossings where a bench reads it, in
the shifter (at most the vdd of the corner, shift bench, schematic) and the termination (at most
1.264 V static, rx_term_table, schematic). th_dac and cml2cmos exceed it with ff and bcs at 110 C
and the high supplies: 1.349 V across th_dac's keep-alive sinks and 1.341 V in cml2cmos at
fast_hot_high, against 1.190 and 1.297 V at fast (section 2.1, pending row crossed_lv_high_supply).
No run reads the terminal voltages of the other blocks.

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
0 V those base-collector junctions conduct, and 19.2 mA flows from vcc into vccd at tt and 15.7 mA at
slow and cold, 4.1 mA of it through one slicer output into a decoder follower (backfeed_dc.sp,
operating point of the whole lane with the input and clock held, schematic). An open vccd floats to
0.94 to 1.04 V. vccd must therefore come up with vcc. A difference between the two also costs
headroom: with vcc 0.25 V above vccd the decoder's upper pair saturates (Vce -0.08 V at 110 C) while
decoding stays free of errors (supply_skew.sp, schematic). The bound on that difference is not yet
set. The lane bench starts with vccd and vddd at
0 V at its operating point and ramps them from 0.1 to 0.6 ns. That is a simulation start, because the
whole lane has no operating point that ngspice finds with the deserialiser powered, and not a
product sequence.

2.1 Crossed corners
-------------------

The four locked corners tie each process end to one temperature, one supply level and one far-end
common mode. The crossings below combine ends of the specified ranges that those four leave out.
Each block's shortest bench that judges its function was run once at each crossing, outside CI. The
transistor-against-passive crossings take the low supplies and the far end of the locked corner at
the same temperature, fast_hot_high takes the high supplies, and the diodes follow the MOS process.
The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - hbt
     - res, cap
     - vdd
     - vcc
     - Temperature
     - Far-end CM
     - Nearest locked corner
   * - slow_cold
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 2.375 V
     - -20 C
     - 1.5 V
     - cold
   * - fast_hot
     - ff
     - bcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 110 C
     - 1.5 V
     - slow
   * - fast_hot_low_cm
     - ff
     - bcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 110 C
     - 0.3 V
     - slow
   * - ff_wcs_hot
     - ff
     - bcs
     - wcs
     - 1.14 V
     - 2.375 V
     - 110 C
     - 1.5 V
     - slow
   * - ss_bcs_cold
     - ss
     - wcs
     - bcs
     - 1.14 V
     - 2.375 V
     - -20 C
     - 0.3 V
     - cold
   * - slow_low_cm
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 2.375 V
     - 110 C
     - 0.3 V
     - slow
   * - ff_wcs_hot_low_cm
     - ff
     - bcs
     - wcs
     - 1.14 V
     - 2.375 V
     - 110 C
     - 0.3 V
     - slow
   * - fast_hot_high
     - ff
     - bcs
     - bcs
     - 1.26 V
     - 2.625 V
     - 110 C
     - 1.5 V
     - slow

Each crossing is a corner file (benches/corners/cross_NAME.spice), and ``make -k -j2 crossed``
runs the list with the temperature from the Makefile. Only rx_term_table, term_cal and rl read the
far-end common mode, so the 0.3 V crossings run those three benches alone, and slow_cold gives the
same deck as cold for every other bench. The same rule ran each bench at slow and the three far-end
benches at cold for comparison. rx_term_table and term_cal also sweep the far end from 0.3 to 1.5 V
in 0.2 V steps, so a 0.3 V crossing repeats the sweep of its 1.5 V crossing and changes only the
code table at the corner's own far end. For the same reason the sweep at slow_cold is the sweep at
cold, and the sweep at slow_low_cm is the sweep at slow.

Every figure in the table comes from one run of ``make -k -j6 crossed`` on the circuits of commit
fbc0570, schematic, with nominal devices, no mismatch and no layout, in which every bench finished
except slicer_op at fast_hot_high. It took 21 minutes of wall time on 8 cores. Commit 850ef80 then
returned the shifter's source devices to their earlier size, so the shift and rl rows come from
hand runs of the same decks on 850ef80. The figures at the nearest locked corner come from hand
runs of the same decks, on 850ef80 for shift and rl, on fbc0570 for term_cal, and on the circuits
before it for the blocks that it did not change.

The results are given below. A budget is a figure of the plan (ESTIQ receiver slice architecture),
cited as plan and section number, or a row of the specification, named. The plan states currents
at tt, so currents at a crossing are listed but not judged. Section 3.1 is the signal-level table of
this datasheet.

.. csv-table::
   :header: "Block", "Bench", "Crossing", "Figure", "Nearest locked corner", "Budget", "Result"
   :widths: 10, 10, 10, 22, 18, 18, 8

   "rx_term", "rx_term_table", "slow_cold", "code 0 at least 148.3 ohm, code 15 at most 81.8 ohm, lv pair 1.26 V, 99.2 ohm at code 9", "cold: same sweep, 101.3 ohm at code 7", "code 0 above 105 ohm and code 15 below 95 ohm at every far end (100 ohm +-5 %, plan 4), lv pair 1.32 V (plan 2)", "pass"
   "rx_term", "rx_term_table", "fast_hot", "112.6 ohm, 68.0 ohm, 1.26 V, 99.7 ohm at code 3", "slow: 152.4 ohm, 92.7 ohm, 1.26 V, 100.0 ohm at code 10", "as above", "pass"
   "rx_term", "rx_term_table", "ff_wcs_hot", "152.4 ohm, 81.4 ohm, 1.25 V, 101.4 ohm at code 7", "slow: 152.4 ohm, 92.7 ohm, 1.26 V, 100.0 ohm at code 10", "as above", "pass"
   "rx_term", "rx_term_table", "ss_bcs_cold", "106.2 ohm, 66.7 ohm, 1.26 V, 100.8 ohm at code 2", "cold: 148.3 ohm, 81.8 ohm, 1.26 V, 101.3 ohm at code 7", "as above", "pass"
   "rx_term", "rx_term_table", "fast_hot_high", "112.6 ohm, 65.2 ohm, 1.25 V, 98.7 ohm at code 3", "slow: 152.4 ohm, 92.7 ohm, 1.26 V, 100.0 ohm at code 10", "as above", "pass"
   "rx_term", "rx_term_table", "fast_hot_low_cm", "112.6 ohm, 68.0 ohm, 1.26 V, 99.0 ohm at code 4", "slow: 152.4 ohm, 92.7 ohm, 1.26 V, 100.0 ohm at code 10", "as above", "pass"
   "rx_term", "rx_term_table", "slow_low_cm", "152.4 ohm, 92.7 ohm, 1.26 V, 100.3 ohm at code 11", "slow: same sweep, 100.0 ohm at code 10", "as above", "pass"
   "rx_term", "rx_term_table", "ff_wcs_hot_low_cm", "152.4 ohm, 81.4 ohm, 1.25 V, 101.8 ohm at code 9", "slow: 152.4 ohm, 92.7 ohm, 1.26 V, 100.0 ohm at code 10", "as above", "pass"
   "cm_shifter", "shift", "slow_cold", "1.0 mV, loop gain 1093, vref 1.412 V", "cold: same deck", "30 mV (cm_tracking), loop gain 200 (plan 4)", "pass"
   "cm_shifter", "shift", "fast_hot", "1.3 mV, loop gain 233, vref 1.206 V", "slow: 1.2 mV, loop gain 747", "30 mV (cm_tracking), loop gain 200 (plan 4)", "pass"
   "cm_shifter", "shift", "ff_wcs_hot", "1.4 mV, loop gain 460, vref 1.294 V", "slow: 1.2 mV, loop gain 747", "30 mV (cm_tracking), loop gain 200 (plan 4)", "pass"
   "cm_shifter", "shift", "ss_bcs_cold", "0.7 mV, loop gain 1131, vref 1.326 V", "cold: 1.0 mV, loop gain 1093", "30 mV (cm_tracking), loop gain 200 (plan 4)", "pass"
   "cm_shifter", "shift", "fast_hot_high", "1.2 mV, loop gain 324, sg13_lv 1.26 V", "slow: 1.2 mV, loop gain 747", "30 mV (cm_tracking), loop gain 200 (plan 4), lv pair 1.32 V (plan 2)", "pass"
   "cm_shifter", "cm_shifter_window", "slow_cold", "cm_ok from -21.5 to +17.0 mV", "cold: same deck", "inside +-30 mV (cm_tracking)", "pass"
   "cm_shifter", "cm_shifter_window", "fast_hot", "-13.0 to +11.5 mV", "slow: -19.0 to +13.5 mV", "inside +-30 mV (cm_tracking)", "pass"
   "cm_shifter", "cm_shifter_window", "ff_wcs_hot", "-20.0 to +16.0 mV", "slow: -19.0 to +13.5 mV", "inside +-30 mV (cm_tracking)", "pass"
   "cm_shifter", "cm_shifter_window", "ss_bcs_cold", "-15.0 to +13.0 mV", "cold: -21.5 to +17.0 mV", "inside +-30 mV (cm_tracking)", "pass"
   "cm_shifter", "cm_shifter_window", "fast_hot_high", "-17.5 to +15.0 mV", "slow: -19.0 to +13.5 mV", "inside +-30 mV (cm_tracking)", "pass"
   "ctle", "ctle_ac", "slow_cold", "Vbe 0.907 V, peaking 5.3 to 9.0 dB, DC -1.44 dB, Cin 26.9 fF", "cold: same deck", "Vbe 0.96 V (plan 2), 7 dB at 8 GHz, Cin 15 fF (plan 4)", "fail (Cin)"
   "ctle", "ctle_ac", "fast_hot", "Vbe 0.774 V, peaking 4.0 to 7.1 dB, DC -1.91 dB, Cin 22.3 fF", "slow: 0.802 V, 5.2 to 8.6 dB, 32.7 fF", "as above", "fail (Cin)"
   "ctle", "ctle_ac", "ff_wcs_hot", "Vbe 0.776 V, peaking 5.3 to 9.0 dB, DC -1.38 dB, Cin 23.7 fF", "slow: 0.802 V, 5.2 to 8.6 dB, 32.7 fF", "as above", "fail (Cin)"
   "ctle", "ctle_ac", "ss_bcs_cold", "Vbe 0.905 V, peaking 3.9 to 7.1 dB, DC -2.01 dB, Cin 25.2 fF", "cold: 0.907 V, 5.3 to 9.0 dB, 26.9 fF", "as above", "fail (Cin)"
   "ctle", "ctle_ac", "fast_hot_high", "Vbe 0.772 V, peaking 4.0 to 7.1 dB, DC -1.97 dB, Cin 21.8 fF", "slow: 0.802 V, 5.2 to 8.6 dB, 32.7 fF", "as above", "fail (Cin)"
   "th_dac", "th_dac_dc", "slow_cold", "1.391 uA per code, widest step 1.63 LSB, 0.80 mA", "cold: same deck", "monotonic, 1 mA (plan 3)", "pass"
   "th_dac", "th_dac_dc", "fast_hot", "1.487 uA, 1.48 LSB, 0.86 mA", "slow: 1.393 uA, 1.83 LSB, 0.80 mA", "monotonic, 1 mA (plan 3)", "pass"
   "th_dac", "th_dac_dc", "ff_wcs_hot", "1.484 uA, 1.47 LSB, 0.86 mA", "slow: 1.393 uA, 1.83 LSB, 0.80 mA", "monotonic, 1 mA (plan 3)", "pass"
   "th_dac", "th_dac_dc", "ss_bcs_cold", "1.393 uA, 1.62 LSB, 0.81 mA", "cold: 1.391 uA, 1.63 LSB, 0.80 mA", "monotonic, 1 mA (plan 3)", "pass"
   "th_dac", "th_dac_dc", "fast_hot_high", "1.524 uA, 1.70 LSB, 0.89 mA, summing node 1.349 V over the sg13_lv sinks", "fast: summing node 1.190 V", "monotonic, 1 mA (plan 3), lv pair 1.32 V (plan 2)", "fail (lv)"
   "slicer", "slicer_op, slicer_tran", "slow_cold", "Vbe 0.896 V, Vce 0.484 to 1.264 V, 4.75 mA, clock to output 13.5 ps, 2 mV", "cold: same decks", "Vbe 0.96 V, Vce 0.4 to 1.4 V (plan 2), 5 mA (plan 3), 20 ps (plan 5)", "pass"
   "slicer", "slicer_op, slicer_tran", "fast_hot", "Vbe 0.766 V, Vce 0.461 to 1.117 V, 5.03 mA, 11.5 ps, 2 mV", "slow: 0.790 V, 0.441 to 1.136 V, 4.81 mA, 16.2 ps, 6 mV", "as above", "pass"
   "slicer", "slicer_op, slicer_tran", "ff_wcs_hot", "Vbe 0.766 V, Vce 0.402 to 1.208 V, 4.99 mA, 12.6 ps, 2 mV", "slow: 0.790 V, 0.441 to 1.136 V, 4.81 mA, 16.2 ps, 6 mV", "as above", "pass"
   "slicer", "slicer_op, slicer_tran", "ss_bcs_cold", "Vbe 0.931 V, Vce 0.472 to 1.261 V, 4.79 mA, 12.3 ps, 2 mV", "cold: 0.896 V, 0.484 to 1.264 V, 13.5 ps", "as above", "pass"
   "slicer", "slicer_op, slicer_tran", "fast_hot_high", "slicer_op finds no operating point (third condition); 11.4 ps, 2 mV", "slow: 0.790 V, 0.441 to 1.136 V, 4.81 mA, 16.2 ps, 6 mV", "as above", "incomplete"
   "clk_buf", "clk_buf_drive", "slow_cold", "354 mV single-ended, 10.0 mA", "cold: same deck", "level L, 0.25 V (section 3.1)", "pass"
   "clk_buf", "clk_buf_drive", "fast_hot", "315 mV, 10.7 mA", "slow: 337 mV, 10.2 mA", "level L, 0.25 V (section 3.1)", "pass"
   "clk_buf", "clk_buf_drive", "ff_wcs_hot", "369 mV, 10.5 mA", "slow: 337 mV, 10.2 mA", "level L, 0.25 V (section 3.1)", "pass"
   "clk_buf", "clk_buf_drive", "ss_bcs_cold", "309 mV, 10.3 mA", "cold: 354 mV, 10.0 mA", "level L, 0.25 V (section 3.1)", "pass"
   "clk_buf", "clk_buf_drive", "fast_hot_high", "329 mV, 11.1 mA", "slow: 337 mV, 10.2 mA", "level L, 0.25 V (section 3.1)", "pass"
   "cml_div2", "div_toggle", "slow_cold", "toggle 20.1 ps", "cold: same deck", "24 ps (plan 5)", "pass"
   "cml_div2", "div_toggle", "fast_hot", "16.6 ps", "slow: 23.4 ps", "24 ps (plan 5)", "pass"
   "cml_div2", "div_toggle", "ff_wcs_hot", "17.8 ps", "slow: 23.4 ps", "24 ps (plan 5)", "pass"
   "cml_div2", "div_toggle", "ss_bcs_cold", "18.8 ps", "cold: 20.1 ps", "24 ps (plan 5)", "pass"
   "cml_div2", "div_toggle", "fast_hot_high", "16.4 ps", "slow: 23.4 ps", "24 ps (plan 5)", "pass"
   "cml_clkbuf", "div_toggle", "slow_cold", "8 GHz net 363 mV single-ended, 6.0 mA", "cold: same deck", "level L, 0.25 V (section 3.1)", "pass"
   "cml_clkbuf", "div_toggle", "fast_hot", "318 mV, 6.5 mA", "slow: 353 mV, 6.2 mA", "level L, 0.25 V (section 3.1)", "pass"
   "cml_clkbuf", "div_toggle", "ff_wcs_hot", "368 mV, 6.3 mA", "slow: 353 mV, 6.2 mA", "level L, 0.25 V (section 3.1)", "pass"
   "cml_clkbuf", "div_toggle", "ss_bcs_cold", "315 mV, 6.2 mA", "cold: 363 mV, 6.0 mA", "level L, 0.25 V (section 3.1)", "pass"
   "cml_clkbuf", "div_toggle", "fast_hot_high", "332 mV, 6.7 mA", "slow: 353 mV, 6.2 mA", "level L, 0.25 V (section 3.1)", "pass"
   "therm_dec", "therm_dec_tb", "slow_cold", "0 table errors, 11.8 ps, Vce down to 0.3997 V", "cold: same deck", "15 ps (plan 5), Vce 0.4 V (plan 2)", "fail (Vce)"
   "therm_dec", "therm_dec_tb", "fast_hot", "0 errors, 10.5 ps, Vce down to 0.263 V", "slow: 14.8 ps, 0.223 V", "15 ps (plan 5), Vce 0.4 V (plan 2)", "fail (Vce)"
   "therm_dec", "therm_dec_tb", "ff_wcs_hot", "0 errors, 11.3 ps, Vce down to 0.190 V", "slow: 14.8 ps, 0.223 V", "15 ps (plan 5), Vce 0.4 V (plan 2)", "fail (Vce)"
   "therm_dec", "therm_dec_tb", "ss_bcs_cold", "0 errors, 10.9 ps, Vce down to 0.464 V", "cold: 11.8 ps, 0.3997 V", "15 ps (plan 5), Vce 0.4 V (plan 2)", "pass"
   "therm_dec", "therm_dec_tb", "fast_hot_high", "0 errors, 10.3 ps, Vce down to 0.255 V", "slow: 14.8 ps, 0.223 V", "15 ps (plan 5), Vce 0.4 V (plan 2)", "fail (Vce)"
   "cml_demux2", "cml_demux2_tb", "slow_cold", "0 errors, setup 26.6 ps, hold 32.8 ps, Vce down to 0.420 V", "cold: same deck", "15 ps each (plan 5), Vce 0.4 V (plan 2)", "pass"
   "cml_demux2", "cml_demux2_tb", "fast_hot", "0 errors, 29.7 ps, 29.7 ps, Vce down to 0.282 V", "slow: 28.1 ps, 31.3 ps, 0.244 V", "15 ps each (plan 5), Vce 0.4 V (plan 2)", "fail (Vce)"
   "cml_demux2", "cml_demux2_tb", "ff_wcs_hot", "0 errors, 28.1 ps, 31.3 ps, Vce down to 0.210 V", "slow: 28.1 ps, 31.3 ps, 0.244 V", "15 ps each (plan 5), Vce 0.4 V (plan 2)", "fail (Vce)"
   "cml_demux2", "cml_demux2_tb", "ss_bcs_cold", "0 errors, 28.1 ps, 31.3 ps, Vce down to 0.481 V", "cold: 26.6 ps, 32.8 ps, 0.420 V", "15 ps each (plan 5), Vce 0.4 V (plan 2)", "pass"
   "cml_demux2", "cml_demux2_tb", "fast_hot_high", "0 errors, 29.7 ps, 29.7 ps, Vce down to 0.274 V", "slow: 28.1 ps, 31.3 ps, 0.244 V", "15 ps each (plan 5), Vce 0.4 V (plan 2)", "fail (Vce)"
   "cml2cmos", "cml2cmos_tb", "slow_cold", "data against clock 45.5 ps", "cold: same deck", "30 ps (plan 5)", "fail"
   "cml2cmos", "cml2cmos_tb", "fast_hot", "17.3 ps", "slow: 38.4 ps", "30 ps (plan 5)", "pass"
   "cml2cmos", "cml2cmos_tb", "ff_wcs_hot", "15.0 ps", "slow: 38.4 ps", "30 ps (plan 5)", "pass"
   "cml2cmos", "cml2cmos_tb", "ss_bcs_cold", "45.9 ps", "cold: 45.5 ps", "30 ps (plan 5)", "fail"
   "cml2cmos", "cml2cmos_tb", "fast_hot_high", "25.7 ps, sg13_lv pair 1.341 V", "fast: 16.8 ps, 1.297 V", "30 ps (plan 5), lv pair 1.32 V (plan 2)", "fail (lv)"
   "cmos_demux2, cmos_div2", "cmos_deser8", "slow_cold", "0 of 176 bits wrong, first-level margin 141 ps", "cold: same deck", "0 errors, 100 ps (plan 5)", "pass"
   "cmos_demux2, cmos_div2", "cmos_deser8", "fast_hot", "0 of 176, 241 ps", "slow: 0 of 176, 126 ps", "0 errors, 100 ps (plan 5)", "pass"
   "cmos_demux2, cmos_div2", "cmos_deser8", "ff_wcs_hot", "0 of 176, 241 ps", "slow: 0 of 176, 126 ps", "0 errors, 100 ps (plan 5)", "pass"
   "cmos_demux2, cmos_div2", "cmos_deser8", "ss_bcs_cold", "0 of 176, 141 ps", "cold: 0 of 176, 141 ps", "0 errors, 100 ps (plan 5)", "pass"
   "cmos_demux2, cmos_div2", "cmos_deser8", "fast_hot_high", "0 of 176, 206 ps", "slow: 0 of 176, 126 ps", "0 errors, 100 ps (plan 5)", "pass"
   "rx_bias", "rx_bias_op", "slow_cold", "units 97.3 to 100.0 uA, 1.33 mA, vref 1.412 V", "cold: same deck", "2 mA (plan 3), data nets and vref off with en low", "pass"
   "rx_bias", "rx_bias_op", "fast_hot", "99.5 to 100.0 uA, 1.39 mA, vref 1.206 V", "slow: 97.0 to 100.0 uA, 1.33 mA, 1.309 V", "as above", "pass"
   "rx_bias", "rx_bias_op", "ff_wcs_hot", "98.4 to 100.0 uA, 1.36 mA, vref 1.294 V", "slow: 97.0 to 100.0 uA, 1.33 mA, 1.309 V", "as above", "pass"
   "rx_bias", "rx_bias_op", "ss_bcs_cold", "98.1 to 100.0 uA, 1.35 mA, vref 1.326 V", "cold: 97.3 to 100.0 uA, 1.33 mA, 1.412 V", "as above", "pass"
   "rx_bias", "rx_bias_op", "fast_hot_high", "99.9 to 101.2 uA, 1.43 mA, vref 1.214 V", "slow: 97.0 to 100.0 uA, 1.33 mA, 1.309 V", "as above", "pass"
   "term_cal", "term_cal", "slow_cold", "code 9 at 99.1 ohm with rcal anywhere in its band, 96.6 to 101.3 ohm over the sweep", "section 4.1", "100 ohm +-5 % with rcal within 1 % and at every far end (plan 4)", "pass"
   "term_cal", "term_cal", "fast_hot", "code 3 at 99.7 ohm with rcal anywhere in its band, 97.9 to 103.2 ohm over the sweep", "section 4.1", "100 ohm +-5 % with rcal within 1 % and at every far end (plan 4)", "pass"
   "term_cal", "term_cal", "ff_wcs_hot", "code 7 at 101.4 ohm (code 8 with rcal 1 % low), 96.0 to 102.3 ohm over the sweep", "section 4.1", "100 ohm +-5 % with rcal within 1 % and at every far end (plan 4)", "pass"
   "term_cal", "term_cal", "ss_bcs_cold", "code 2 at 100.7 ohm with rcal anywhere in its band, 97.2 to 101.9 ohm over the sweep", "section 4.1", "100 ohm +-5 % with rcal within 1 % and at every far end (plan 4)", "pass"
   "term_cal", "term_cal", "fast_hot_high", "code 3 at 98.7 ohm with rcal anywhere in its band, 97.5 to 102.3 ohm over the sweep", "section 4.1", "100 ohm +-5 % with rcal within 1 % and at every far end (plan 4)", "pass"
   "term_cal", "term_cal", "fast_hot_low_cm", "code 4 at 99.0 ohm (code 3 with rcal 1 % high), 97.9 to 103.2 ohm over the sweep", "section 4.1", "100 ohm +-5 % with rcal within 1 % and at every far end (plan 4)", "pass"
   "term_cal", "term_cal", "slow_low_cm", "code 11 at 100.2 ohm, 96.0 to 100.6 ohm over the sweep", "section 4.1", "100 ohm +-5 % with rcal within 1 % and at every far end (plan 4)", "pass"
   "term_cal", "term_cal", "ff_wcs_hot_low_cm", "code 10 at 97.7 ohm (code 9 with rcal 1 % high), 96.0 to 102.3 ohm over the sweep", "section 4.1", "100 ohm +-5 % with rcal within 1 % and at every far end (plan 4)", "pass"
   "rx_frontend", "rl", "slow_cold", "-10.45 dB, code 9", "cold: -10.28 dB, code 7", "-10 dB to 8 GHz (return_loss, schematic)", "pass"
   "rx_frontend", "rl", "fast_hot", "-10.98 dB, code 3", "slow: -10.20 dB, code 10", "-10 dB to 8 GHz (return_loss, schematic)", "pass"
   "rx_frontend", "rl", "ff_wcs_hot", "-10.33 dB, code 7", "slow: -10.20 dB, code 10", "-10 dB to 8 GHz (return_loss, schematic)", "pass"
   "rx_frontend", "rl", "ss_bcs_cold", "-10.88 dB, code 2", "cold: -10.28 dB, code 7", "-10 dB to 8 GHz (return_loss, schematic)", "pass"
   "rx_frontend", "rl", "fast_hot_high", "-11.15 dB, code 3", "slow: -10.20 dB, code 10", "-10 dB to 8 GHz (return_loss, schematic)", "pass"
   "rx_frontend", "rl", "fast_hot_low_cm", "-10.96 dB, code 4", "slow: -10.20 dB, code 10", "-10 dB to 8 GHz (return_loss, schematic)", "pass"
   "rx_frontend", "rl", "slow_low_cm", "-10.09 dB, code 11", "slow: -10.20 dB, code 10", "-10 dB to 8 GHz (return_loss, schematic)", "pass"
   "rx_frontend", "rl", "ff_wcs_hot_low_cm", "-10.37 dB, code 10", "slow: -10.20 dB, code 10", "-10 dB to 8 GHz (return_loss, schematic)", "pass"

The termination table covers the band at every crossing. Over far ends of 0.3 to 1.5 V, code 0
stays at or above 106.1 ohm (ss_bcs_cold) and code 15 at or below 92.7 ohm. No sg13_lv terminal
pair of a segment pmos sees more than 1.26 V with the pads at the top signal level. The term_cal
search picks 96.0 to 103.2 ohm at every crossing, over the far ends and the rcal band. The return
loss meets the specification's -10 dB row on the schematic at the code that the search picks, with
the least margin at slow_low_cm (-10.09 dB at code 11, rl on rx_frontend with the replica's common
mode through a kit-device buffer). The shifter holds the CTLE input within 1.3 mV of rx_bias's vref
at every crossing with a loop gain of at least 233.

Two blocks were mended after the first surveys, and the figures above are from the mended
circuits.

Termination at 110 C with a 0.3 V far end (term_cal).
   The bridge nodes sit near 0.18 V there, and the comparator tripped at -0.56 mV of bridge
   difference, because its gain stage was balanced for one tail current. The search left 93.9 ohm at
   ff_wcs_hot. The gain and decision stages now weigh each device against copies of the load
   (failure log, section 6.14).

Shifter at 110 C with fast HBTs (cm_shifter).
   rx_bias sets vref to Vbe plus a fixed drop, 1.206 V at fast_hot, while the shift bench held vref
   at 1.33 V. The 0.28 mA sink could pull the inputs only 0.22 V below a 1.5 V far end, so the
   error reached 75 mV and cm_ok fell at fast_hot, and with the high supplies the source pmos saw
   1.48 V. The sink is now 0.58 mA and the bench takes vref from rx_bias (failure log, section
   6.12).

The misses that remain, each in the pending list, are these.

sg13_lv bound with the high supplies at 110 C (th_dac, cml2cmos).
   With ff and bcs at 110 C and vcc 2.625 V, th_dac's summing node sits at 1.349 V above its
   sg13_lv keep-alive sinks, because the slicer input common mode follows vcc while Vbe falls, and
   one sg13_lv device of cml2cmos sees 1.341 V. At the locked fast corner the same figures are 1.190
   and 1.297 V.

Slicer operating point with ff and the high supplies (slicer).
   slicer_op.sp finds no operating point for its third condition (input common mode vcc - 0.30 V,
   clock low) at fast_hot_high and at the locked fast corner. The temperature sweep's first point at
   26 C fails in the preamp input pair after gmin and source stepping. slicer_tran runs at
   fast_hot_high (11.4 ps, 2 mV).

Converter delay match at ss and low vdd (cml2cmos).
   The data delay alone spreads from 232 to 269 ps with the pattern at slow_cold, so the 45.5 ps is
   mostly the converter's pattern-dependent delay. The same deck gives 45.5 ps at cold and 38.4 ps
   at slow, so the crossings add about 0.4 ps.

HBT Vce below 0.4 V in therm_dec and cml_demux2.
   Both benches take the lowest Vce of any HBT at any instant, on or off. It falls from 0.40 to
   0.48 V at the cold crossings to 0.19 to 0.28 V at the 110 C crossings, against 0.22 to 0.24 V at
   slow, 0.35 to 0.37 V at tt and 0.43 V at fast. The lowest Vce of these two blocks is set at
   110 C, not at cold as the plan assumes. The device that sets it was not traced.

CTLE input capacitance.
   Cin is 21.8 to 26.9 fF at the crossings and 32.7 fF at slow, against 15 fF, as already listed at the
   locked corners.

The following were not run. The mismatch samples of shift (20 per corner) and the offset bench did
not run at any crossing, and rl ran on the schematic only, because no extracted front end exists.
term_cal ran without the kit's mismatch, so its rows leave out the bridge mismatch (design review,
section 5, E2). cm_shifter_window holds its inputs at a fixed 1.33 V and did not run at the
crossing's vref. clk_loads.sp is a library of clock loads and not a bench, so cml_clkbuf was judged
from div_toggle. The lane and the link model did not run at any crossing. Of the other locked
corners, fast and tt ran therm_dec_tb and cml_demux2_tb alone, and fast also th_dac_dc,
cml2cmos_tb and slicer_op.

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
sg13_lv terminal pair exceeds 1.264 V with the pads at the top signal level. Each rhigh part of an
arm is two w=50u l=0.5u resistors in series, for about 0.6 % mismatch a part.

The code r3..r0 arrives in Gray code from rx_core, and a tree of two-input gates decodes it directly
into the thermometer code. A single-line change therefore switches exactly one segment, and every
gate has at most one input that such a change can move, so no other segment glitches.

The table below gives the termination at codes 0 and 15 over far ends from 0.3 to 1.5 V, and the
code that term_cal picks at the corner's own far end with the termination there, from the rx_term
code table and term_cal testbenches (benches/blocks/rx_term_table.sp and term_cal.sp, schematic,
rcal nominal).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, lowest
     - Picked code
     - Code 15, highest
   * - tt
     - 128.5 ohm
     - 6 (98.0 ohm)
     - 70.0 ohm
   * - slow
     - 152.3 ohm
     - 11 (96.3 ohm)
     - 92.7 ohm
   * - fast
     - 106.2 ohm
     - 2 (99.4 ohm)
     - 54.7 ohm
   * - cold
     - 148.2 ohm
     - 7 (101.3 ohm)
     - 81.8 ohm

A code step moves the termination by 3.3 to 3.5 % where the code lands at fast, 3.8 % at slow,
4.8 % at tt and up to 5.6 % at cold, and term_cal rounds to the nearer code (section 4.1). The
off capacitance is 36.8 to 38.3 fF per side at code 0, over the plan's 25 fF for everything on the
pad beyond pad and ESD. Return loss at the picked code is -10.79 dB at tt, -10.20 dB at slow,
-11.16 dB at fast and -10.28 dB at cold (rl on rx_frontend with its pad wiring, hand runs on
850ef80, schematic), against the -10 dB row. The pmos gate rails carry capacitors from the centre tap, so they follow a
common-mode step, and the worst lv pair reaches 1.270 V after a 0.3 ns step from 0.37 to 1.49 V at
slow.

The common-mode shifter uses Rs = 800 ohm per side bypassed by Cb = 0.8 pF, and sense resistors of
52 kohm. The larger Rs keeps the largest net shift current at 1.33 mA per side, so the source device
and its supply switch stay small on the pad. A standing sink of 0.58 mA per side lets the source
devices alone close the loop. It pulls a 1.5 V far end down to the lowest vref that rx_bias gives
(1.206 V with ff and bcs at 110 C, rx_bias_op at fast_hot, schematic) and still leaves the
source devices about 0.2 mA. The error
amplifier uses four parallel npn13G2 per side with 5 kohm of degeneration. Its compensation is two
63 um MIM squares (12 pF), each inside the kit's area limit. The sg13_lv source cascodes sit in
wells on their own sources, and an sg13_hv switch parks the cascode-gate sink with en low.

The shift bench drives the front end from a 50 ohm source through the channel's DC resistance and
takes vref from rx_bias. The table below gives its figures, the far end swept from 0.3 to 1.5 V
(20 mismatch samples at each locked corner in the sign-off run on 850ef80, and the nominal deck by
hand on 850ef80 at tt with 110 C and at the crossings, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Common-mode error, worst sample
     - Loop gain, lowest
     - Largest sg13_lv terminal difference
   * - tt
     - 18.9 mV
     - 709
     - 1.20 V
   * - slow
     - 17.3 mV
     - 594
     - 1.14 V
   * - fast
     - 17.7 mV
     - 753
     - 1.26 V
   * - cold
     - 25.2 mV
     - 843
     - 1.14 V
   * - tt at 110 C, nominal
     - 1.1 mV
     - 602
     - 1.20 V
   * - crossings, nominal
     - at most 1.4 mV
     - 233 (fast_hot)
     - at most the corner's vdd

The source devices and the sinks are separate current sources into Rs, so their mismatch leaves a
differential offset at the CTLE input. It is 36 mV rms with a 0.3 V far end and 13 mV rms with
1.5 V (20 seeds at tt, shift deck by hand on 850ef80, schematic), and the shift bench prints it
as diff_offset_mv. The slicer thresholds are trained on the signal, so the offset costs DAC range
and CTLE headroom, not eye
(pending row shifter_input_offset). cm_ok is low in 4 to 6 of the 20 samples at each corner (shift
in the sign-off run on 850ef80, schematic), because the window detector's own mismatch moves its
edges by several mV. On such a die cm_ok can stay low at every far end, and POWER then ends in FAIL
(pending row cm_ok_mismatch).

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
mode (0.18 to 0.75 V). Its gain and decision stages weigh each device against copies of the pair's
load, so the trip point stays at zero bridge difference whatever the tail current, and the wide load
keeps the pair saturated down to a 0.15 V input at 110 C.

cmp is high while the replica is above rcal. The termination is then too high, and the code must
rise, because each code step switches one more segment into the termination. rx_core sets the
code by a binary search of four steps from the top bit, keeping each bit while cmp is high. A fifth
of a main arm (rsil and rhigh) sits below the replica, and the sink and the bridge tap the node
beneath it, so the replica reads about half a code step high and the search ends on the code
nearer to 100 ohm rather than on the last one above it.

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
and 1 % either side, from the term_cal testbench (benches/blocks/term_cal.sp, hand runs on
fbc0570, schematic, pads and replica at the pad common mode that the shifter leaves), and the
termination that the search leaves over far ends from 0.3 to 1.5 V and rcal within 1 %. The gate rails of the replica are
divided from padcm, because a current into the replica's own centre tap would add about 1 % to
the replica current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Picked code, rcal -1 %, nominal, +1 %
     - Termination at the nominal code
     - Termination over far ends and rcal
   * - tt
     - 6, 6, 5
     - 98.0 ohm
     - 96.8 to 102.9 ohm
   * - slow
     - 11, 10, 10
     - 100.0 ohm
     - 96.0 to 100.6 ohm
   * - fast
     - 2, 2, 2
     - 99.4 ohm
     - 98.6 to 102.4 ohm
   * - cold
     - 7, 7, 7
     - 101.3 ohm
     - 96.6 to 101.3 ohm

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
     - 15048 cells, no latch
     - ``make synth`` (Yosys with read_slang)
   * - Reset
     - 0 unknown outputs after reset
     - ``make reset-test`` (Icarus, all-unknown flops and eight random states)
   * - Timing after synthesis
     - +0.073 ns worst setup slack at 4 ns, slow Liberty, 5 % derate
     - ``make timing`` (Yosys and ABC on the slow Liberty, OpenSTA)
   * - Logic bench
     - 21 cases, 0 failed checks
     - ``make logic-bench`` (Verilated rx_core in the link model, tests/cases/model_tt.txt from block runs at tt)
