# ESTIQ

ESTIQ is a DC-coupled PAM4 receiver slice at 16 GBd (32 Gb/s) on IHP SG13G2, built at transistor
level. The data path is npn13G2 CML at 2.5 V, and bias, control and the slow deserialiser stages are
sg13_lv CMOS at 1.2 V. A wide-range common-mode shifter after the LVDS receiver technique takes a
far-end transmitter at any common mode from 0.3 to 1.5 V. The design is described in the datasheet
(doc/datasheet.rst).

```
 bench TX ─ channel ─ rx_pad ─ rx_term ─ cm_shifter ─ ctle ─┬─ slicer U ─┐
                                                            ├─ slicer M ─┼─ therm_dec ─ MSB, LSB ─ CML 1:8 ─ cml2cmos ─ CMOS 1:8 ─┐
                                                            ├─ slicer L ─┘                                                      ├─ 136 lines
                                                            └─ slicer X ─ keep 1 in 8 ─ cml2cmos ─ CMOS 1:8 ────────────────────┘  at 250 MHz
 bench 16 GHz ─ clk_buf ─ slicers, ÷2 ─ buf ─ ÷2 ─ buf ─ ÷2 ─ buf (CML) ─ cml2cmos ─ ÷2 ─ ÷2 ─ ÷2 (CMOS) ─ 250 MHz word clock
 bench iref ─ rx_bias ─ clock branch always on; data tails, vref and DAC reference behind en
```

## Results

RESULTS_TABLE

## Set-up and use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, g++
with libpng and zlib, GNU make, and `signoff`, the project's sign-off tool. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands
in `signoff/pending`.

The lane at the typical corner runs with

    make lane

and the tests, which build everything, run the unit tests and then `signoff run` whole on each
configuration in `signoff/`, run with

    make check

`.ci/run` installs the packages it needs and calls `make check`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, grouped as frontend, slicer, clock, deser and bias, and the top parent rx_lane |
| benches/ | plain ngspice decks: block benches, device sweeps, bench parts (transmitter, channel, clock source, bias) |
| tools/ | C++ command benches, the channel generator, the PRBS pattern writer and the plot tool |
| tests/ | unit tests, cases written by the project, fixtures from elsewhere |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review record, failure log, device tables, plots |
