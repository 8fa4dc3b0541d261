oc_loop: loop gain of the offset cancellation, broken for ac at vcan
.include design/tia.spice
.include design/offset_loop.spice
.include design/viello.spice
.include bench/photodiode.spice
.include bench/sampler_load.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vsampler vdds 0 {vdd}
vrate rate_drive 0 {rate*vdd}
rrate rate_drive rate 1k
vlight light 0 dc {imean/51e-6}

* 1 gh closes the loop for the operating point and opens it for ac, 1 f injects at the sink gate
xpd light pd vpd photodiode
xdut vdd 0 vpd pd rate outp outn vcan_ota vcan viello_chain
lhold vcan_ota vcan 1g

* a start for the operating point near the balanced loop, which the solver misses at some corners
.nodeset v(outp)={vdd-0.12} v(outn)={vdd-0.12} v(vcan)=0.6 v(vcan_ota)=0.6 v(xdut.tia_out)=0.73 v(xdut.tia_ref)=0.73
cinject vcan inject 1
vinject inject 0 dc 0 ac 1
xload vdds 0 outp outn sampler_load

.control
set num_threads=1
* spice's default tolerance, as the analysis is linear: at 1e-4 the closed loop's operating point was missed in slow, cold cases
option reltol=1e-3
* no op of its own: after one, the ac analysis's own op failed at ss, 1.32 v, -40 c
ac dec 20 0.1 1e9
let loop = -v(vcan_ota) / v(vcan)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_re loop_im
.endc
.end
