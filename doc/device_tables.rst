.. ============================================================================
.. device_tables.rst   npn13G2 and sg13_lv small-signal tables
.. ============================================================================

Device Tables
=============

1 npn13G2
---------

The figures below come from the testbench ``benches/char/npn13g2_sweep.sp``,
schematic, with the tt corner models (hbt_typ) at Vce = 0.8 V and the default
emitter of 0.96 um x 0.12 um per Nx. Vbe is set by a fixed number of Newton
steps so that Ic lands on the listed value. gm is the DC slope and includes
emitter resistance and self-heating. fT is 20 GHz times the magnitude of h21
with the output shorted.

From Nx = 1 to 8 at a given current per Nx, Vbe agrees within 4 mV, gm per
Nx within 4 % and fT within 2 %, so one table per temperature is given for
Nx = 1. For Nx = n, multiply Ic and gm by n.

1.1 Nx = 1 at 27 °C
~~~~~~~~~~~~~~~~~~~

Peak fT at Vce = 0.8 V is about 337 GHz from 2 mA per Nx upward.

======== ========= ======== ====== ========
Ic (mA)  Vbe (mV)  gm (mS)  beta   fT (GHz)
======== ========= ======== ====== ========
0.10     790       3.4      800    96
0.25     819       7.3      781    174
0.50     845       12.0     730    241
1.00     878       17.9     630    299
1.50     904       21.5     548    324
2.00     925       24.1     481    335
2.50     945       26.2     426    337
======== ========= ======== ====== ========

1.2 Nx = 1 at -20 °C
~~~~~~~~~~~~~~~~~~~~

At -20 °C the limit of 0.96 V on Vbe is reached near 2 mA per Nx with tt
models, so current densities above about 1.5 mA per Nx are not used in
stacked stages.

======== ========= ======== ====== ========
Ic (mA)  Vbe (mV)  gm (mS)  beta   fT (GHz)
======== ========= ======== ====== ========
0.10     835       4.0      1199   111
0.25     860       8.4      1178   199
0.50     883       13.3     1103   271
1.00     914       19.1     952    332
1.50     938       22.5     826    358
2.00     959       24.9     723    369
2.50     978       26.8     639    371
======== ========= ======== ====== ========

1.3 Nx = 1 at 110 °C
~~~~~~~~~~~~~~~~~~~~

At 110 °C Vbe falls by about 1 mV/K against 27 °C and fT by 15 to 20 %.

======== ========= ======== ====== ========
Ic (mA)  Vbe (mV)  gm (mS)  beta   fT (GHz)
======== ========= ======== ====== ========
0.10     706       2.7      506    76
0.25     741       6.0      489    142
0.50     773       10.2     453    200
1.00     811       15.8     389    253
1.50     839       19.6     339    276
2.00     863       22.4     298    284
2.50     884       24.7     265    282
======== ========= ======== ====== ========

2 sg13_lv MOS
-------------

The figures below come from the testbench ``benches/char/moslv_sweep.sp``,
schematic, with the tt corner models at 27 °C, W = 4 um in two fingers and
|Vds| = 0.6 V, source and bulk grounded. gm and Cgg are taken from the gate
admittance at 100 MHz, and fT is gm/(2 pi Cgg).

The unit tail device of the bias convention (sg13_lv_nmos, W = 4 um,
L = 0.5 um) runs at 25 uA/um, which is Vgs of about 0.55 V and gm/ID of
about 7 /V.

2.1 sg13_lv_nmos
~~~~~~~~~~~~~~~~

The table gives ID/W in uA/um, gm/ID in 1/V and fT in GHz for each length.

====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Vgs    0.13 um              0.25 um              0.5 um
------ -------------------- -------------------- --------------------
(V)    ID/W   gm/ID  fT     ID/W   gm/ID  fT     ID/W   gm/ID  fT
====== ====== ====== ====== ====== ====== ====== ====== ====== ======
0.4    1.0    23.3   3.2    4.6    15.3   5.9    5.8    12.1   3.0
0.5    6.3    14.5   11.3   16.0   10.0   11.4   15.7   8.2    4.9
0.6    21.1   10.1   24.1   37.2   7.1    17.4   31.7   6.0    6.8
0.7    50.1   7.4    39.6   68.7   5.3    22.6   53.7   4.6    8.4
0.8    94.8   5.5    54.0   109.2  4.1    26.4   80.9   3.6    9.6
0.9    153.4  4.2    64.7   156.5  3.2    28.6   112.2  2.9    10.3
1.0    222.4  3.3    71.1   208.0  2.5    29.4   146.2  2.4    10.5
1.2    375.6  2.1    74.2   315.2  1.7    28.3   216.3  1.6    9.7
====== ====== ====== ====== ====== ====== ====== ====== ====== ======

Note that at L = 0.25 um the current at low Vgs exceeds that at
L = 0.13 um, because the model has a strong reverse short-channel effect.

2.2 sg13_lv_pmos
~~~~~~~~~~~~~~~~

The table gives the same figures for the pmos at |Vgs|.

====== ====== ====== ====== ====== ====== ====== ====== ====== ======
|Vgs|  0.13 um              0.25 um              0.5 um
------ -------------------- -------------------- --------------------
(V)    ID/W   gm/ID  fT     ID/W   gm/ID  fT     ID/W   gm/ID  fT
====== ====== ====== ====== ====== ====== ====== ====== ====== ======
0.4    0.7    22.3   2.3    0.6    21.1   1.0    0.4    19.6   0.4
0.5    4.3    14.0   7.7    2.9    12.5   2.6    1.9    11.5   0.8
0.6    13.1   9.1    14.7   7.9    8.3    4.4    4.9    7.7    1.4
0.7    28.2   6.5    21.8   15.9   6.0    6.2    9.5    5.6    1.8
0.8    49.4   4.9    28.0   26.8   4.6    7.7    15.6   4.3    2.3
0.9    75.8   3.8    32.5   40.2   3.6    8.9    23.0   3.5    2.6
1.0    105.8  3.0    35.1   55.5   2.9    9.6    31.3   2.8    2.8
1.2    170.1  1.9    35.4   88.7   1.9    9.6    49.3   1.8    2.7
====== ====== ====== ====== ====== ====== ====== ====== ====== ======
