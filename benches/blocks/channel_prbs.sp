channel_prbs   bench transmitter through the channel into 100 ohm
* ============================================================================
* channel_prbs.sp   PRBS7 PAM4 through the bench channel
* ============================================================================
.param vcm_far = 0.9
.include ../../tests/cases/tx_pattern_seed127.sp
.include ../parts/tx_driver.sp
.include ../parts/channel.sp

xdriver   farp farn 0          tx_driver
xchannel  farp farn nearp nearn  channel
rload     nearp nearn          100

.control
set num_threads=1
tran 1p 40n 0 1p
rusage time
let far  = v(farp) - v(farn)
let near = v(nearp) - v(nearn)
let common = (v(nearp) + v(nearn))/2
meas tran far_max    max far    from=1n to=40n
meas tran far_min    min far    from=1n to=40n
meas tran near_max   max near   from=1n to=40n
meas tran near_min   min near   from=1n to=40n
meas tran near_cm    avg common from=1n to=40n
.endc
.end
