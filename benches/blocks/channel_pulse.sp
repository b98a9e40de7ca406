channel_pulse   single-symbol pulse response of the bench channel
* ============================================================================
* channel_pulse.sp   pulse response of the bench channel
* ============================================================================
.include ../parts/channel.sp

.param unit = 62.5p
.param edge = 15p
.param start = 100p

* ----------------------------------------------------------------------------
* 1 V differential pulse from 50 ohm per side
* ----------------------------------------------------------------------------
* The pulse is one unit interval wide at half height.
vsourcep  sourcep  0      pulse(0  0.5 {start} {edge} {edge} {unit-edge} 1)
vsourcen  sourcen  0      pulse(0 -0.5 {start} {edge} {edge} {unit-edge} 1)
rportp    sourcep  inp    50
rportn    sourcen  inn    50
xchannel  inp inn outp outn  channel
rloadp    outp     0      50
rloadn    outn     0      50

.control
set num_threads=1
tran 0.5p 3n 0 0.5p
let pulse = v(outp) - v(outn)
meas tran peak      max pulse
meas tran peak_time max_at pulse
let before_time = peak_time - 62.5e-12
meas tran before find pulse at=$&before_time
let precursor = before/peak
print precursor
let cursor = 1
while cursor < 5
  let sample_time = peak_time + cursor*62.5e-12
  meas tran level find pulse at=$&sample_time
  let sample = level/peak
  echo "cursor_$&cursor = $&sample"
  let cursor = cursor + 1
end
let peak_delay = peak_time - 100e-12 - 15e-12 - 23.75e-12
print peak_delay
rusage time
.endc
.end
