eye_2g5: receiver at 2.5 gb/s, 80 uapp prbs7 light, sampler load
.include design/tia.spice
.include design/offset_loop.spice
.include design/viello.spice
.include bench/photodiode.spice
.include bench/sampler_load.spice
.include build/stim/prbs7_2g5.spice

vdd vdd 0 {vdd}
.csparam supply_v = {vdd}
vpd vpd 0 {vdd}
vsampler vdds 0 {vdd}
vrate rate_drive 0 {vdd}
rrate rate_drive rate 1k

xlight light prbs7_2g5
xpd light pd vpd photodiode
xdut vdd 0 vpd pd rate outp outn viello

* a start for the operating point near the balanced loop, which the solver misses at some corners
.nodeset v(outp)={vdd-0.12} v(outn)={vdd-0.12} v(xdut.vcan)=0.6 v(xdut.xchain.tia_out)=0.73 v(xdut.xchain.tia_ref)=0.73
xload vdds 0 outp outn sampler_load

.control
save v(outp) v(outn) i(vdd)
tran 1p $&prbs7_2g5_stop 0 5p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff
meas tran supply avg i(vdd) from=2n to=$&prbs7_2g5_stop
let power_mw = -supply * supply_v * 1e3
echo "power_mw = $&power_mw"
.endc
.end
