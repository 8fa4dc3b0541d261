* the receiver with the 80 uapp prbs7 light at 2.5 gb/s, recorded at the last ctle stage, for the model_check command
* the command writes the title, $SIGNOFF_HEADER and $SIGNOFF_NETLIST above it
.include design/tia.spice
.include design/offset_loop.spice
.include design/viello.spice
.include bench/photodiode.spice
.include bench/sampler_load.spice
.include build/stim/prbs7_2g5.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vsampler vdds 0 {vdd}
vrate rate_drive 0 {vdd}
rrate rate_drive rate 1k

xlight light prbs7_2g5
xpd light pd vpd photodiode
xdut vdd 0 vpd pd rate outp outn viello
xload vdds 0 outp outn sampler_load

* a start for the operating point near the balanced loop, which the solver misses at some corners
.nodeset v(outp)={vdd-0.12} v(outn)={vdd-0.12} v(xdut.vcan)=0.6 v(xdut.xchain.xpath.tia_out)=0.73 v(xdut.xchain.xpath.tia_ref)=0.73

.control
set num_threads=1
save v(xdut.xchain.xpath.ctle_outp) v(xdut.xchain.xpath.ctle_outn)
tran 1p $&prbs7_2g5_stop 0 5p
let vdiff = v(xdut.xchain.xpath.ctle_outp) - v(xdut.xchain.xpath.ctle_outn)
set wr_singlescale
set wr_vecnames
wrdata ctle_eye.txt vdiff
.endc
.end
