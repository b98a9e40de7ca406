* ============================================================================
* cmos_demux2.sp   CMOS 1:2 demultiplexer from C2MOS latches
* ============================================================================

.subckt cmos_demux2 d ck q0 q1 vdd vss

* q0 takes the bit sampled on a rising edge of ck and q1 the bit sampled on
* the falling edge after it. Both change on that falling edge.

* ----------------------------------------------------------------------------
* local clock inverter
* ----------------------------------------------------------------------------
Xck_n      ckb          ck           vss          vss  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u  ; sharp ckb for hold
Xck_p      ckb          ck           vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; sharp ckb for hold
Cckb       ckb          vss          1f                                                                                ; estimated wire load

* ----------------------------------------------------------------------------
* late bit to q1, master open while ck is high
* ----------------------------------------------------------------------------
Xlm_nd     late_mn      d            vss          vss  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; fast store node for setup
Xlm_nc     late_m       ck           late_mn      vss  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; fast store node for setup
Xlm_pc     late_m       ckb          late_mp      vdd  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; twice n for the hole mobility
Xlm_pd     late_mp      d            vdd          vdd  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; twice n for the hole mobility

* ----------------------------------------------------------------------------
* late bit to q1, slave open while ck is low
* ----------------------------------------------------------------------------
Xls_nd     late_sn      late_m       vss          vss  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u  ; drives the next stage
Xls_nc     q1           ckb          late_sn      vss  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u  ; drives the next stage
Xls_pc     q1           ck           late_sp      vdd  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; twice n for the hole mobility
Xls_pd     late_sp      late_m       vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; twice n for the hole mobility

* ----------------------------------------------------------------------------
* early bit to q0, master open while ck is low
* ----------------------------------------------------------------------------
Xem_nd     early_mn     d            vss          vss  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; fast store node for setup
Xem_nc     early_m      ckb          early_mn     vss  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; fast store node for setup
Xem_pc     early_m      ck           early_mp     vdd  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; twice n for the hole mobility
Xem_pd     early_mp     d            vdd          vdd  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; twice n for the hole mobility

* ----------------------------------------------------------------------------
* polarity restore
* ----------------------------------------------------------------------------
* The early path has three inverting latches, so one inverter here keeps
* both outputs true. It sits where the data has half a period to settle.
Xinv_n     early_i      early_m      vss          vss  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one latch load
Xinv_p     early_i      early_m      vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; one latch load

* ----------------------------------------------------------------------------
* early bit to q0, slave open while ck is high
* ----------------------------------------------------------------------------
Xes_nd     early_sn     early_i      vss          vss  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one latch load
Xes_nc     early_s      ck           early_sn     vss  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one latch load
Xes_pc     early_s      ckb          early_sp     vdd  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; twice n for the hole mobility
Xes_pd     early_sp     early_i      vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; twice n for the hole mobility

* ----------------------------------------------------------------------------
* early bit to q0, retiming latch open while ck is low
* ----------------------------------------------------------------------------
Xer_nd     early_rn     early_s      vss          vss  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u  ; matches the late slave
Xer_nc     q0           ckb          early_rn     vss  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u  ; matches the late slave
Xer_pc     q0           ck           early_rp     vdd  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; matches the late slave
Xer_pd     early_rp     early_s      vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; matches the late slave

.ends cmos_demux2
