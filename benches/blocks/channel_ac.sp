channel_ac   SDD21 of the bench channel
* ============================================================================
* channel_ac.sp   SDD21 of the bench channel
* ============================================================================
.include ../parts/channel.sp

* ----------------------------------------------------------------------------
* 50 ohm ports
* ----------------------------------------------------------------------------
* The source is 1 V differential, so SDD21 is twice the differential output.
vsourcep  sourcep  0      dc 0 ac 0.5
vsourcen  sourcen  0      dc 0 ac 0.5 180
rportp    sourcep  inp    50
rportn    sourcen  inn    50
xchannel  inp inn outp outn  channel
rloadp    outp     0      50
rloadn    outn     0      50

.control
set num_threads=1
ac lin 401 0 20G
let sdd21 = db(2*(v(outp)-v(outn)))
meas ac sdd21_dc  find sdd21 at=0
meas ac sdd21_8g  find sdd21 at=8G
meas ac sdd21_16g find sdd21 at=16G

* input match, from the differential input voltage against the 1 V source
let sdd11 = db(2*(v(inp)-v(inn)) - 1)
meas ac sdd11_max max sdd11 from=10meg to=16G

* loss must rise monotonically to 16 GHz
let band      = sdd21[0,320]
let step      = band[1,320] - band[0,319]
let rise_max  = vecmax(step)
print rise_max

* curve for the loss plot
set wr_singlescale
wrdata channel_sdd21.txt sdd21
.endc
.end
