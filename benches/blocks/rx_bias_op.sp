rx_bias testbench, operating point with the lane's gate loads
* ============================================================================
* rx_bias_op.sp   bias nets and vref with en high and low
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/bias/rx_bias.sp
.include ../parts/bench_bias.sp

* ----------------------------------------------------------------------------
* supplies and reference
* ----------------------------------------------------------------------------
Vvcc     vcc     0       {vcc}
Vbiascc  vcc     vccb    0
Vvdd     vdd     0       {vdd}
Vbiasdd  vdd     vddb    0
Ven      en      0       {vdd}
Xref     iref    rcal    vdd     0      bench_bias

Xbias    iref en vref ib_clk ib_data ib_dac vccb vddb 0  rx_bias

* ----------------------------------------------------------------------------
* gate loads of the lane's tails
* ----------------------------------------------------------------------------
XMlclk   0  ib_clk   0  0  sg13_lv_nmos w=4u l=0.5u m=600  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMldata  0  ib_data  0  0  sg13_lv_nmos w=4u l=0.5u m=2000 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMldac   0  ib_dac   0  0  sg13_lv_nmos w=4u l=0.5u m=100  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* one copy of each net with its drain at the gate voltage, to read the
* current of the diode-connected unit device
Etclk    tclk    0       ib_clk  0  1
Etdata   tdata   0       ib_data 0  1
Etdac    tdac    0       ib_dac  0  1
XMtclk   tclk    ib_clk  0  0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtdata  tdata   ib_data 0  0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtdac   tdac    ib_dac  0  0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
op
let vref_v      = v(vref)
let ib_clk_v    = v(ib_clk)
let ib_data_v   = v(ib_data)
let ib_dac_v    = v(ib_dac)
let unit_clk_ua  = -i(Etclk) * 1e6
let unit_data_ua = -i(Etdata) * 1e6
let unit_dac_ua  = -i(Etdac) * 1e6
let vbe_rep     = v(vref) - v(xbias.vrepe)
let vds_turn    = v(xbias.tdrain)
let icc_ma      = i(Vbiascc) * 1000
let idd_ma      = i(Vbiasdd) * 1000
print vref_v ib_clk_v ib_data_v ib_dac_v unit_clk_ua unit_data_ua unit_dac_ua
print vbe_rep vds_turn icc_ma idd_ma

alter Ven dc = 0
op
let off_vref_v    = v(vref)
let off_ib_clk_v  = v(ib_clk)
let off_ib_data_v = v(ib_data)
let off_ib_dac_v  = v(ib_dac)
let off_icc_ma    = i(Vbiascc) * 1000
let off_idd_ma    = i(Vbiasdd) * 1000
print off_vref_v off_ib_clk_v off_ib_data_v off_ib_dac_v off_icc_ma off_idd_ma
.endc
.end
