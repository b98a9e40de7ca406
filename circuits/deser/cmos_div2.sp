* ============================================================================
* cmos_div2.sp   CMOS divide-by-2 from a TSPC flip-flop
* ============================================================================

.subckt cmos_div2 ck q vdd vss drive=2

* ----------------------------------------------------------------------------
* TSPC flip-flop on the rising edge, d tied to its own inverted output
* ----------------------------------------------------------------------------
* The flip-flop has no reset. A lane or bench sets its phase with an initial
* condition on the node state, which q follows (.ic v(xdivider.state)=0).
Xs1_pd     first_p      state        vdd          vdd  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  ; samples while ck is low
Xs1_pc     first        ck           first_p      vdd  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  ; samples while ck is low
Xs1_nd     first        state        vss          vss  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; only discharges first

Xs2_pc     second       ck           vdd          vdd  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=4.28u pd=4.28u  ; precharge within 250 ps at ss
Xs2_nd     second_n     first        vss          vss  sg13_lv_nmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=4.28u pd=4.28u  ; n stack evaluates
Xs2_nc     second       ck           second_n     vss  sg13_lv_nmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=4.28u pd=4.28u  ; n stack evaluates

Xs3_pd     state        second       vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u  ; drives the buffer input
Xs3_nc     state        ck           state_n      vss  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  ; n stack matched to the pull-up
Xs3_nd     state_n      second       vss          vss  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  ; n stack matched to the pull-up

* ----------------------------------------------------------------------------
* output buffer
* ----------------------------------------------------------------------------
* Two inverters ahead of the driver delay q by about 60 ps at tt, which puts
* the first stage sampling edge near the middle of its 500 ps bit. drive
* scales the driver to the clock net, one unit for each 85 fF of net
* including the clock pins on it.
Xd1_n      state_a      state        vss          vss  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; light load on state
Xd1_p      state_a      state        vdd          vdd  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; light load on state
Xd2_n      state_d      state_a      vss          vss  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; delay, centres the first stage
Xd2_p      state_d      state_a      vdd          vdd  sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u  ; delay, centres the first stage
Xb1_n      state_b      state_d      vss          vss  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u m={drive}  ; fan-out 3.3
Xb1_p      state_b      state_d      vdd          vdd  sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u m={drive}  ; fan-out 3.3
Xb2_n      q            state_b      vss          vss  sg13_lv_nmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u m={drive}  ; 85 fF per unit
Xb2_p      q            state_b      vdd          vdd  sg13_lv_pmos w=8.00u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u m={drive}  ; 85 fF per unit

Cfirst     first        vss          0.5f                                                                                  ; estimated wire load
Csecond    second       vss          0.5f                                                                                  ; estimated wire load
Cstate     state        vss          0.5f                                                                                  ; estimated wire load

.ends cmos_div2
