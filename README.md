# ESTIQ

ESTIQ is a DC-coupled PAM4 receiver slice at 16 GBd (32 Gb/s) on IHP SG13G2, built at transistor
level. The data path is npn13G2 CML at 2.5 V, and bias, control and the slow deserialiser stages are
sg13_lv CMOS at 1.2 V. A wide-range common-mode shifter after the LVDS receiver technique takes a
far-end transmitter at any common mode from 0.3 to 1.5 V on nominal devices, at the locked corners
and at the crossings that the datasheet lists (section 2.1). With the kit's mismatch, cm_ok can stay
low over the whole range on some dies, and training then ends in FAIL there (pending
cm_ok_mismatch). The design is described in the datasheet (doc/datasheet.rst).

```
 bench TX ─ channel ─ rx_pad ─ rx_term ─ cm_shifter ─ ctle ─┬─ slicer U ─┐
                                                            ├─ slicer M ─┼─ therm_dec ─ MSB, LSB ─ CML 1:8 ─ cml2cmos ─ CMOS 1:8 ─┐
                                                            ├─ slicer L ─┘                                                      ├─ 136 lines
                                                            └─ slicer X ─ keep 1 in 8 ─ cml2cmos ─ CMOS 1:8 ────────────────────┘  at 250 MHz
 bench 16 GHz ─ clk_buf ─ slicers, ÷2 ─ buf ─ ÷2 ─ buf ─ ÷2 ─ buf (CML) ─ cml2cmos ─ ÷2 ─ ÷2 ─ ÷2 (CMOS) ─ 250 MHz word clock
 bench iref ─ rx_bias ─ clock branch always on; data tails, vref and DAC reference behind en
```

clk_buf takes the DC bias of its input pair from the 16 GHz clock source, which must therefore be
DC-coupled, as the benches drive it: 50 ohm per side, common mode vcc - 0.3 V, 0.3 V peak-to-peak
single-ended at the matched load (datasheet, section 1).

## Results

The whole transistor lane carries PRBS7 PAM4 at 16 GBd from the bench transmitter through the
channel and pads to the 250 MHz outputs at tt, slow, fast and cold without a symbol error, on the
codes that rx_core finds. At each corner the lane bench first runs the block decks that the link model
needs at that corner's own condition (the term_cal replica's sense, the front-end pulses, the slicer
DAC and sampling instant), trains the Verilated rx_core on the model, and then runs the transistor
deck with the termination, threshold codes and clock phase that rx_core found and the peaking code
that the host writes from the block runs. Every block of the data path is transistors, and the
figures are from the schematic (no layout exists yet). Most lane and model figures below come
from `signoff run signoff/estiq.toml` inside `.ci/run` on a clean clone of commit 850ef80 (27.5
simulated ns, 256 symbols compared at each corner, a 4 ps maximum step with sources that set no
breakpoints), with the corners running side by side. That whole `.ci/run` took 56 minutes of wall
time on 8 cores (36 for the rows and 19 for the three planted faults) and ended in SIGNOFF OPEN for
both configurations, every failing item standing in the pending list. A run of 256
symbols proves no low error rate. The rows marked 3f1a5e0 come from the earlier sign-off run on
that commit, which took 106 minutes in all (62 for the rows and 43 for the three planted faults).
Between the two runs, commits fbc0570 and 850ef80 doubled the shifter's standing sink to 0.58 mA
per side, which adds 1.5 mW at tt, and changed term_cal's comparator. The block figures come from
block benches at tt unless stated. Each names the run that made it.

| Figure | Value | Run |
|---|---|---|
| Lane symbol errors, symbols compared | 0 of 256 (4 words) at tt, slow, fast and cold; monitor slicer 0 errors on the symbols off its own level | sign-off run on 850ef80 |
| Worst eye at the slicer inputs; the width is the span of sampling phases, scanned in steps of 1/64 UI about the sampling instant, over which some threshold still separates each pair of neighbouring levels, which is wider than the opening at one fixed threshold (no run of the project measures that) | 109.2 mV, 0.66 UI at tt (lower 110.0, middle 109.2, upper 112.2 mV); 110.8 mV, 0.61 UI at slow; 110.0 mV, 0.61 UI at fast; 119.0 mV, 0.64 UI at cold | sign-off run on 850ef80 |
| Energy, all four supplies | 305.4 mW, 9.54 pJ/bit at tt (269.2 mW at slow, 343.4 mW at fast, 266.6 mW at cold) | sign-off run on 850ef80 |
| Link model against the lane, worst-eye height | 8.26 % at tt (model 118.2 mV), 12.05 % at slow (97.5 mV), 4.79 % at fast (115.2 mV), 0.48 % at cold (118.4 mV) | sign-off run on 850ef80, model on the lane's own block runs |
| Training from reset to TRACK | 11.80 us at tt and cold, 12.16 us at slow, 12.51 us at fast; codes U, M, L, X 98, -1, -102, -152 at tt | sign-off run on 850ef80, Verilated rx_core on the model |
| Model drift run: worst threshold distance from its eye centre, symbol errors | 8.06 mV at tt, 7.06 mV at slow, 3.95 mV at fast, 5.01 mV at cold; 0 errors at each (10.40 mV at tt in the run on 18e7956, with the larger shifter source devices that 850ef80 removed) | bench `model` in the sign-off run on 850ef80, model on block runs at -20, 27 and 110 C and the stepped supplies |
| Estimated symbol error ratio, log10 | -158.4 at tt, -62.0 at slow, -219.2 at fast, -177.4 at cold, an estimate from the statistical eye at the noise of the CTLE and preamp (1.64 mV rms at tt) and 0.3 ps rms clock jitter | sign-off run on 850ef80, model |
| Bench model CPU | block runs over the drift points 1423 CPU-s at tt, 1294 at slow, 970 at fast, 1084 at cold, and about 30 CPU-s for training and the drift run, on a loaded machine (2781, 2497, 1903 and 2012 s before the changes of failure log 7.35 to 7.39) | bench `model` in the same run |
| DAC gain mismatch, 20 draws at 1.62 % | after training U, M and L at most 1.91, 1.06 and 1.66 mV from their eye centres; drift run at most 9.20 mV (L) with 0 symbol errors | `make model-mismatch` in the same `.ci/run`, model on the tt parameter file; sigma from `make dac-gain-sigma` (th_dac on the kit's mismatch models, 20 seeds at tt, schematic) |
| HBT junctions over 25.6 to 27.5 ns of the lane | largest Vbe 0.928 V at tt, 0.874 V at slow, 0.952 V at fast, 0.978 V at cold (8 GHz buffer followers); smallest Vce 0.324 V at tt, 0.214 V at slow, 0.399 V at fast, 0.320 V at cold; largest Vce 1.211 to 1.366 V | lane bench in the sign-off run on 850ef80 |
| Lane CPU | deck 2588 s for 27.5 ns at tt (7160 time points, 5.35 Newton iterations each), command 2767 s with its block runs and training; 2311 and 2829 s at slow, 3288 and 3538 s at fast (7201 points, 7.0 iterations each), 3215 and 3424 s at cold, on a loaded machine | sign-off run on 3f1a5e0 |
| Slicer DAC step | 1.572 mV per code at tt, 1.680 mV at slow | lane bench in the sign-off run on 850ef80, DAC deck of its block runs (schematic) |
| Channel SDD21 at 8 GHz | -8.00 dB (-1.00 dB at DC) | `benches/blocks/channel_ac.sp`, bench part |
| Return loss, 10 MHz to 8 GHz, code from the term_cal search, rx_frontend with its pad wiring | -10.79 dB at tt (code 6), -10.20 dB at slow (10), -11.16 dB at fast (2), -10.28 dB at cold (7) | rl in the sign-off run on 850ef80 (schematic) |
| CTLE input common mode against vref from rx_bias, far end 0.3 to 1.5 V, worst of 20 mismatch samples | 18.9 mV tt, 17.3 mV slow, 17.7 mV fast, 25.2 mV cold; loop gain at least 594; largest sg13_lv terminal difference in cm_shifter 1.20, 1.14, 1.26 and 1.14 V; cm_ok low in 4, 5, 4 and 6 samples, where training ends in FAIL (pending cm_ok_mismatch) | shift in the sign-off run on 850ef80 (schematic) |
| Slicer residual offset after trim, worst of 20 mismatch samples | 4.6 mV tt, 5.5 mV slow, 6.1 mV fast, 6.7 mV cold, every sample run; hysteresis 0 to 3.0 mV at tt and 6.0 to 9.6 mV at slow | `signoff sim signoff/estiq.toml offset --samples 20` at each corner (schematic) |
| CTLE DC gain, peaking at 8 GHz (codes 0 to 3) | -1.64 dB; 4.60, 5.95, 7.19, 8.12 dB | `benches/blocks/ctle_ac.sp` |
| CTLE input pair, largest Vbe at cold behind the channel | 0.945 V (limit 0.96 V) | `benches/blocks/ctle_channel.sp` at cold |
| Slicer clock to output, sensitivity | 11.95 ps, 2 mV at tt; 16.2 ps, 6 mV at slow | `benches/blocks/slicer_tran.sp` at tt and slow |
| First divider toggle with buffer and load, levels from vcc | 23.46 ps of the 24 ps budget at slow, 20.16 ps at cold | `benches/blocks/div_toggle.sp` at slow and cold |
| CMOS first-level margin, slow | 131 ps | `benches/blocks/cmos_window.sp` |
| Word lines change after the capture edge, four corners | 2.17 to 2.38 ns | `benches/blocks/cmos_deser8.sp` |
| Termination picked by the term_cal search, rcal nominal | 98.0 ohm tt (code 6), 100.0 ohm slow (10), 99.4 ohm fast (2), 101.3 ohm cold (7); 96.0 to 102.9 ohm over far ends 0.3 to 1.5 V and rcal within 1 % | `benches/blocks/term_cal.sp` at four corners by hand on fbc0570 |
| rx_core synthesis | 15048 cells, no latch | `make synth` |
| rx_core setup slack at 4 ns after synthesis, slow Liberty, 5 % derate | +0.073 ns | `make timing` (no placement or wiring) |
| rx_core reset test | 0 unknown outputs after reset, from all-unknown flops and eight random states | `make reset-test` |
| Logic bench | 21 cases, 0 failed checks, on the tt parameter file from block runs | `make logic-bench` |

The sign-off plants three faults in copies of the project, and all three were caught in the runs on
3f1a5e0 and on 850ef80.
The model fault reruns bench model at the four corners, two at a time, which took 43 of the 106
minutes in the run on 3f1a5e0.

| Patch in tests/faults/ | Slip | Caught by |
|---|---|---|
| level_weights.patch | the bottom level of slicer X takes the top level's weights (+7 above, -1 below) in place of the mirrored ones | logic_failures, in the sign-off run |
| pad_plate_size.patch | the pad plate sized to the whole 150 fF of pad and ESD, about 198 fF a pad at tt | return_loss, in the sign-off run |
| ctle_tail_length.patch | the CTLE tails drawn 2 um long against the 0.5 um bias unit, 1.3 mA in place of 3.4 mA a tail | drift_threshold in the sign-off run: 13.45 mV at tt, 14.03 at slow, 12.59 at fast and 9.90 at cold against 10 (7.68, 6.80, 4.00 and 6.56 mV without), training still reaching TRACK with 0 drift errors |

The logic bench closes rx_core's loops around the link model on `tests/cases/model_tt.txt`, which
`make model-params-tt` writes from the block runs at tt over -20, 27 and 110 C and the stepped
supplies (schematic). The committed file was written before the block-run changes of failure log 7.35 to
7.39, which move the parameters at tt by at most 0.023 mV (offsets) and 0.04 % (DAC step) and no
code; it has not been written again since. Bench `model` (`make model-bench` at each corner in the sign-off run) writes
the same parameter file at its own corner and runs training and the model's drift run on it. Above
about 65 C no npn13G2 deck finds an operating point by itself in this ngspice, so every block deck
of the lane and model benches starts by a temperature sweep from 26 C in a first pass (failure log,
section 7.18).

The front end alone, with copies of the slicer preamp as its load, gives the eye below at the slicer
inputs (`make deck DECK=benches/blocks/frontend_eye.sp CORNER=tt`, schematic, 184 symbols after
settling). It is a picture of the front end, not a lane figure. The channel loss is plotted in
`doc/img/channel_loss.png`.

![Front-end eye at the slicer inputs](doc/img/frontend_eye.png)

The deserialiser sits on its own supply pins (vccd and vddd), which the bench holds at 0 V at the
operating point and ramps up in the first 0.6 ns, because the whole lane has no operating point that
ngspice finds with its latches powered (datasheet, section 2, and failure log, section 7.7). The
crossed corners (datasheet, section 2.1) run each block's shortest bench outside CI with
`make -k -j2 crossed`.

### Lane cost

The lane is costly because ngspice evaluates every device at every Newton iteration, and the
sg13_lv devices (PSP) dominate. The two tables below come from hand runs at tt on the schematic
with the edged bench clock and before the bleeds: 200 copies of one device in a 1 ns transient, and
3 ns runs of the lane and of parts of it with KLU and a 2 ps step. CPU times of the parts varied
by about 10 % on the shared machine. The iteration and time-point counts are exact.

| Device | Load per device and iteration | Per device and time point |
|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos | 9 to 10 us | 26 to 30 us |
| npn13G2 | 5.3 to 5.7 us | 20 us |
| rppd, rhigh, rsil | 0.9 to 1.5 us | 3.4 to 5.5 us |
| cap_cmim | 0.05 us | 0.3 us |

| Deck, 3 ns at tt | CPU-s | Time points | Newton iterations per point |
|---|---|---|---|
| whole lane | 652 | 2192 | 4.16 |
| whole lane without the 119 cmos_demux2 | 278 | 2192 | 4.16 |
| transmitter, channel, pads and front end | 33 | 1670 | 2.0 to 3.0 |
| clock path (clk_buf, CML dividers and buffers) | 8 | 2027 | 3.8 |
| slicers with their clock | 92 | 2192 | 3.7 |
| deserialiser | 325 | 1670 | 3.8 |

The 119 cmos_demux2 (2856 MOS) take 57 % of the lane's CPU and add no time points or iterations.
th_dac and rx_term, which are static in the lane, hold another 890 MOS. Every switching HBT block
needs 3.3 to 3.9 iterations per point. Most short steps follow the corners of the bench clock's and
transmitter's piecewise-linear edges, after each of which ngspice restarts with a tenth of the step.
Before the bleeds, a maximum step of 5 ps failed with a vanishing step at about 1.4 ns, at the
emitter nodes above switched-off clock pairs in cml_demux2 (failure log, section 7.10). The default
solver took 21 % more CPU than KLU on the same run.

The whole lane at tt was then run over its full 27.5 ns with three changes taken one at a time:
a sinusoidal bench clock, which has no corners for ngspice to break at; the keep-alive bleeds on
switchable emitter nodes; and the larger maximum step that the bleeds allow. The table gives the
lane deck of each hand run at tt, all with KLU. CPU times come from a shared machine whose load grew
from the first run to the last, so the time points and iterations compare better than the seconds.

| Lane deck, 27.5 ns at tt | CPU-s | Time points | Newton iterations per point | Symbol errors |
|---|---|---|---|---|
| edged bench clock, 2 ps (signoff run before these changes) | 4739 | 20303 | 4.06 | 0 of 256 |
| sine bench clock, 2 ps | 3321 | 15227 | 4.45 | 0 of 256 |
| sine bench clock, bleeds and operating-point repairs, 2 ps | 3168 | 15229 | 4.41 | 0 of 256 |
| sine bench clock, bleeds and operating-point repairs, 3 ps | 2528 | 10845 | 4.78 | 0 of 256 |
| as above, 4 ps, transmitter and supply ramps as sources without breakpoints | 2807 | 7160 | 5.35 | 0 of 256 |

The last row ran on the trained codes of an earlier run with the machine loaded to about 11
runnable processes on 8 cores, so its seconds are inflated against the rows above; it took 34 %
fewer time points than the 3 ps run. At 4 ps the piecewise-linear sources failed at fast with a
vanishing step on a source corner (failure log, section 7.27), and the same deck without source
breakpoints ran at all four corners with 0 symbol errors: 2521 CPU-s at slow, 3538 at fast and 3405
at cold (6963, 7201 and 7454 time points; hand runs of the lane deck on trained codes, schematic).
With these sources a 5 ps step stopped at 28 ps at fast and a 6 ps step at 1.61 ns. abstol at
1e-10 left the fast deck at 7204 time points and 49859 iterations (3205 CPU-s on a lightly loaded
machine), and Gear integration ran 35 % slower (failure log, section 7.34). At -20 C (fast and cold)
each time point takes about 7 Newton iterations against 5.3 at tt and slow, which makes those two
corners the costliest. The lane's own figures from the last sign-off run are in the results table,
and the device evaluations set the rest of the cost, as the 3 ns runs above show.

## Set-up and use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, g++
with libpng and zlib, GNU make, Verilator 5 (the link model and the logic bench run the Verilated
rx_core), Yosys with read_slang (synthesis without latches, and the random flop states of the reset
test), Icarus Verilog (the reset test), and `signoff`, the project's sign-off tool. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands
in `signoff/pending`.

The lane at the typical corner runs with

    make lane

and the tests, which build everything, run the unit tests and then `signoff run` whole on each
configuration in `signoff/`, run with

    make check

`.ci/run` installs the packages it needs and calls `make check`. `make check` first builds every
tool in parallel, then runs `signoff run` beside the rest of the checks, because the sign-off leaves
cores idle once its short benches end. Those checks are the unit tests (lane measurements, the link
model, the model's block-run measurements, the channel and the PRBS writer), Verilator's lint and
Yosys synthesis of rx_core, the timing check after synthesis, the link model's DAC gain mismatch run
(`make model-mismatch`, 20 draws on the tt parameter file), and the lane bench end to end on the
behavioural stand-ins in `benches/behavioural/` at the typical corner (256 symbols compared, about
1 CPU minute). That run tests the bench's own word capture, comparison and eye code, and it is not a
transistor figure. Their output follows the sign-off's, and `make check` fails if either side fails.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, grouped as frontend, slicer, clock, deser and bias, and the top parent rx_lane |
| rtl/ | rx_core in SystemVerilog: final 1:2, PRBS7 checker, registers, offset trim, level loop, sequencer (doc/rx_core.rst) |
| model/ | the symbol-by-symbol link model around the Verilated rx_core |
| benches/ | plain ngspice decks: block benches, device sweeps, bench parts (transmitter, channel, clock source, bias) |
| tools/ | C++ command benches, the channel generator, the PRBS pattern writer and the plot tool |
| tests/ | unit tests, the logic bench and reset test, planted faults, cases written by the project, fixtures from elsewhere |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review record, failure log, device tables, plots |
