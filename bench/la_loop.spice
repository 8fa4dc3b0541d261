la_loop: loop gain of the LA's swing replica, broken for AC between its amplifier and the replica gate
.include bench/sampler_load.spice

vdd vdd 0 {vdd}
vsampler vdds 0 {vdd}

* the inputs at the ctle's output common mode, vdd - 0.2 v, through its 420 ohm loads; vid sets
* a differential level, 0 for the balanced stages and 0.3 v for stages held at their limit
vcm cm 0 {vdd-0.2}
vip cm drvp dc {-vid/2}
vin cm drvn dc {vid/2}
xrsp drvp inp 0 rppd w=2u l=3u
xrsn drvn inn 0 rppd w=2u l=3u

xbias vdd 0 iref_tia iref_ctle iref_ota iref_la bias
rtia iref_tia vdd 10k
rctle iref_ctle vdd 10k
rota iref_ota vdd 10k

* 1 gh closes the loop for the operating point and opens it for ac, 1 f injects at the replica gate
xla vdd 0 inp inn outp outn iref_la vg3 vgr la
lbreak vg3 vgr 1g
cinject vgr inject 1
vinject inject 0 dc 0 ac 1
xload vdds 0 outp outn sampler_load

.control
set num_threads=1
ac dec 20 10 10e9
let loop = -v(vg3) / v(vgr)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_re loop_im
.endc
.end
