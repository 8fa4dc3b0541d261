oc_loop: loop gain of the offset cancellation, broken for AC at vcan
.include bench/chain.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 dc {imean/51e-6}

* 1 GH closes the loop for the operating point and opens it for AC, 1 F injects at the sink gate
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan_ota vcan viello_chain
lhold vcan_ota vcan 1g
cinject vcan inject 1
vinject inject 0 dc 0 ac 1
.nodeset v(vcan_ota)=0.6

.control
set num_threads=1
* spice's default tolerance, as the analysis is linear: at 1e-4 the closed loop's operating point was missed in slow, cold cases
option reltol=1e-3
* no op of its own: after one, the ac analysis's own op failed at ss, 1.32 V, -40 C
ac dec 20 0.1 1e9
let loop = -v(vcan_ota) / v(vcan)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_re loop_im
.endc
.end
