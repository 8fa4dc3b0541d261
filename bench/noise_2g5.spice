noise_2g5: input-referred noise, 10 mhz to 2.5 ghz, at the last ctle stage, 2.5 gb/s setting
.include design/tia.spice
.include design/offset_loop.spice
.include design/viello.spice
.include bench/photodiode.spice
.include bench/sampler_load.spice

* mean photocurrent of the 80 uapp binding input, 48.9 ua at 51 ma/w
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vsampler vdds 0 {vdd}
vrate rate_drive 0 {vdd}
rrate rate_drive rate 1k
vlight light 0 dc 0.9586 ac 1

xpd light pd vpd photodiode
xdut vdd 0 vpd pd rate outp outn viello

* a start for the operating point near the balanced loop, which the solver misses at some corners
.nodeset v(outp)={vdd-0.12} v(outn)={vdd-0.12} v(xdut.vcan)=0.6 v(xdut.xchain.tia_out)=0.73 v(xdut.xchain.tia_ref)=0.73
xload vdds 0 outp outn sampler_load

.control
* spice's default tolerance, as the analysis is linear: at 1e-4 the closed loop's operating point was missed in slow, cold cases
option reltol=1e-3
op
ac lin 1 158e6 158e6
let zt = abs((v(xdut.xchain.ctle_outp) - v(xdut.xchain.ctle_outn)) / i(v.xpd.vsense))
let zt_kohm = zt / 1e3
echo "zt_kohm = $&zt_kohm"
set zt_ohm = "$&zt"
noise v(xdut.xchain.ctle_outp, xdut.xchain.ctle_outn) vlight lin 1000 10e6 2.5e9
* the density's integral by the trapezoid rule on the even grid, which ends on the bit rate;
* ngspice's own total can come out nan on a linear sweep
setplot previous
let s2 = onoise_spectrum * onoise_spectrum
let last = length(s2) - 1
let df = (frequency[last] - frequency[0]) / last
let total = sqrt(df * (mean(s2) * length(s2) - (s2[0] + s2[last]) / 2))
let irn_ua = total / $zt_ohm * 1e6
echo "irn_ua = $&irn_ua"
.endc
.end
