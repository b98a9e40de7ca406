ctle testbench, PRBS7 PAM4 through the channel
* ============================================================================
* ctle_channel.sp   CTLE output and junction extremes behind the channel
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/frontend/ctle.sp
.include ../../circuits/bias/rx_bias.sp
.include ../parts/bench_bias.sp
.include ../parts/slicer_preamp.sp
.include ../parts/tx_driver.sp
.include ../parts/channel.sp
.include ../../tests/cases/tx_pattern_seed127.sp

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
Vvcc     vcc     0       {vcc}
Vctle    vcc     vccctle 0
Vvdd     vdd     0       {vdd}
Iref     vdd     ibias   100u
XMref    ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xrefsrc  irefb   rcal    vdd     0      bench_bias
Xbias    irefb   vdd     vref    ibclk  ibdata  ibdac  vcc  vdd  0  rx_bias

Vcal     cal     0       0
Vpk0     pk0     0       0
Vpk1     pk1     0       {vdd}

* ----------------------------------------------------------------------------
* transmitter, channel and a matched receive end at the CTLE's own common mode
* ----------------------------------------------------------------------------
* The far end sits at the receive common mode, because this bench has no
* shifter. Its 1 pF coupling and x0.95 attenuation are left out.
Xtx      txp     txn     0       tx_driver vcm=1.33
Xchan    txp     txn     rxp     rxn     channel
Etcm     tcm     0       vref    0       1
Rtermp   rxp     tcm     50
Rtermn   rxn     tcm     50
Cpadp    rxp     0       150f   ; pad and ESD estimate
Cpadn    rxn     0       150f   ; pad and ESD estimate

* ----------------------------------------------------------------------------
* CTLE and its load
* ----------------------------------------------------------------------------
Xctle    rxp rxn outp outn ibias cal pk0 pk1 vccctle vdd 0  ctle

Cwirep   outp    0       30f   ; estimated wire load to four slicers
Cwiren   outn    0       30f   ; estimated wire load to four slicers

* Four copies of the slicer preamp stand in for the slicers.
Xload1   outp outn pr1p pr1n ibias vcc 0  slicer_preamp
Xload2   outp outn pr2p pr2n ibias vcc 0  slicer_preamp
Xload3   outp outn pr3p pr3n ibias vcc 0  slicer_preamp
Xload4   outp outn pr4p pr4n ibias vcc 0  slicer_preamp

.control
set num_threads=1
tran 1p 10n 0 1p

* junction extremes after the channel has filled, from 1 ns
let vce_pair_p = v(xctle.colp) - v(xctle.emp)
let vce_pair_n = v(xctle.coln) - v(xctle.emn)
let vce_cas_p  = v(outn) - v(xctle.colp)
let vce_cas_n  = v(outp) - v(xctle.coln)
let vbe_pair_p = v(rxp) - v(xctle.emp)
let vbe_pair_n = v(rxn) - v(xctle.emn)
let vbe_cas_p  = v(xctle.vcas) - v(xctle.colp)
let vbe_cas_n  = v(xctle.vcas) - v(xctle.coln)
meas tran vce_pair_p_min min vce_pair_p from=1n to=10n
meas tran vce_pair_n_min min vce_pair_n from=1n to=10n
meas tran vce_pair_p_max max vce_pair_p from=1n to=10n
meas tran vce_pair_n_max max vce_pair_n from=1n to=10n
meas tran vce_cas_p_min  min vce_cas_p  from=1n to=10n
meas tran vce_cas_n_min  min vce_cas_n  from=1n to=10n
meas tran vce_cas_p_max  max vce_cas_p  from=1n to=10n
meas tran vce_cas_n_max  max vce_cas_n  from=1n to=10n
meas tran vbe_p_max      max vbe_pair_p from=1n to=10n
meas tran vbe_n_max      max vbe_pair_n from=1n to=10n
meas tran vbe_cas_p_max  max vbe_cas_p  from=1n to=10n
meas tran vbe_cas_n_max  max vbe_cas_n  from=1n to=10n
meas tran tail_p_min     min v(xctle.emp) from=1n to=10n
meas tran tail_n_min     min v(xctle.emn) from=1n to=10n
let vce_pair_min = min(vce_pair_p_min, vce_pair_n_min)
let vce_pair_max = max(vce_pair_p_max, vce_pair_n_max)
let vce_cas_min  = min(vce_cas_p_min, vce_cas_n_min)
let vce_cas_max  = max(vce_cas_p_max, vce_cas_n_max)
let vbe_max      = max(vbe_p_max, vbe_n_max)
let vbe_cas_max  = max(vbe_cas_p_max, vbe_cas_n_max)
let vds_tail_min = min(tail_p_min, tail_n_min)
print vce_pair_min vce_pair_max vce_cas_min vce_cas_max vbe_max vbe_cas_max vds_tail_min

* signal sizes
let vin  = v(rxp) - v(rxn)
let vout = v(outp) - v(outn)
meas tran vin_max   max vin  from=1n to=10n
meas tran vin_min   min vin  from=1n to=10n
meas tran vout_max  max vout from=1n to=10n
meas tran vout_min  min vout from=1n to=10n
meas tran outcm     avg v(outp) from=1n to=10n
meas tran ictle     avg i(Vctle) from=1n to=10n
wrdata ctle_channel.txt vin vout
.endc
.end
