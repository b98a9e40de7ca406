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
* The flip-flop sets state low one gate sooner than it sets it high, so the
* buffer favours the rising edge to keep q near 50 % duty. Two inverters
* ahead of the driver add about 60 ps at tt, which puts the first stage
* sampling edges near the middle of its 500 ps bit. drive scales the driver
* to the clock net, one unit for each 85 fF of net including its clock pins.
Xd1_n      state_a      state        vss          vss  sg13_lv_nmos w=0.70u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; fast fall on state_a
Xd1_p      state_a      state        vdd          vdd  sg13_lv_pmos w=1.10u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u  ; fast fall on state_a
Xd2_n      state_d      state_a      vss          vss  sg13_lv_nmos w=1.10u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u  ; fast rise on state_d
Xd2_p      state_d      state_a      vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u  ; fast rise on state_d
Xb1_n      state_b      state_d      vss          vss  sg13_lv_nmos w=1.40u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u m={drive}  ; fast fall on state_b
Xb1_p      state_b      state_d      vdd          vdd  sg13_lv_pmos w=2.20u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u m={drive}  ; fast fall on state_b
Xb2_n      q            state_b      vss          vss  sg13_lv_nmos w=3.60u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u m={drive}  ; 85 fF per unit
Xb2_p      q            state_b      vdd          vdd  sg13_lv_pmos w=8.40u l=0.13u as=2.856p ad=2.856p ps=17.48u pd=17.48u m={drive}  ; 85 fF per unit

Cfirst     first        vss          0.5f                                                                                  ; estimated wire load
Csecond    second       vss          0.5f                                                                                  ; estimated wire load
Cstate     state        vss          0.5f                                                                                  ; estimated wire load

.ends cmos_div2
