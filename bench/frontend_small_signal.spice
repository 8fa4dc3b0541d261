* front end at one operating point: the photodiode, the tia, the ctle and the cancellation loop, loaded by the la and the sampler
* the sensitivity and model_check commands write the title, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and these parameters above it:
*   imean (the mean photocurrent, a), setting (1 for 2.5 gb/s, 0 for 1.25 gb/s), and the .csparam lines
*   f1 and lines (the model's frequency lines k*f1, k = 1 .. lines), fband (top of the noise band), ffull (top of the full band)
* 1 v of light is 1 mw, 51 ua of photocurrent at 51 ma/w
.include design/tia.spice
.include design/offset_loop.spice
.include design/viello.spice
.include bench/photodiode.spice
.include bench/sampler_load.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vsampler vdds 0 {vdd}
vrate rate_drive 0 {setting*vdd}
rrate rate_drive rate 1k
vlight light 0 dc {imean/51e-6} ac 1

xpd light pd vpd photodiode
xdut vdd 0 vpd pd rate outp outn viello
xload vdds 0 outp outn sampler_load

* a start for the operating point near the balanced loop, which the solver misses at some corners
.nodeset v(outp)={vdd-0.12} v(outn)={vdd-0.12} v(xdut.vcan)=0.6 v(xdut.xchain.xpath.tia_out)=0.73 v(xdut.xchain.xpath.tia_ref)=0.73

.control
set num_threads=1
* spice's default tolerance, as the analysis is linear: at 1e-4 the closed loop's operating point was missed in slow, cold cases
option reltol=1e-3
set wr_singlescale
set wr_vecnames
op
let ctle_cm = (v(xdut.xchain.xpath.ctle_outp) + v(xdut.xchain.xpath.ctle_outn)) / 2
echo "ctle_cm = $&ctle_cm"

* each block's response in its place in the chain, per volt of light:
* the photocurrent out of the ladder, the tia's differential output, the last ctle stage
ac lin $&lines $&f1 $&fstop
let ipd_re = real(i(v.xpd.vsense))
let ipd_im = imag(i(v.xpd.vsense))
let tia_re = real(v(xdut.xchain.xpath.tia_ref) - v(xdut.xchain.xpath.tia_out))
let tia_im = imag(v(xdut.xchain.xpath.tia_ref) - v(xdut.xchain.xpath.tia_out))
let ctle_re = real(v(xdut.xchain.xpath.ctle_outp) - v(xdut.xchain.xpath.ctle_outn))
let ctle_im = imag(v(xdut.xchain.xpath.ctle_outp) - v(xdut.xchain.xpath.ctle_outn))
wrdata response_lines.txt ipd_re ipd_im tia_re tia_im ctle_re ctle_im

* the same on a logarithmic sweep, for the datasheet's response curve
ac dec 40 1e6 20e9
let ipd_re = real(i(v.xpd.vsense))
let ipd_im = imag(i(v.xpd.vsense))
let tia_re = real(v(xdut.xchain.xpath.tia_ref) - v(xdut.xchain.xpath.tia_out))
let tia_im = imag(v(xdut.xchain.xpath.tia_ref) - v(xdut.xchain.xpath.tia_out))
let ctle_re = real(v(xdut.xchain.xpath.ctle_outp) - v(xdut.xchain.xpath.ctle_outn))
let ctle_im = imag(v(xdut.xchain.xpath.ctle_outp) - v(xdut.xchain.xpath.ctle_outn))
wrdata response_sweep.txt ipd_re ipd_im tia_re tia_im ctle_re ctle_im

* output noise density at the last ctle stage over the band, 10 mhz to the bit rate, which the model integrates
noise v(xdut.xchain.xpath.ctle_outp, xdut.xchain.xpath.ctle_outn) vlight lin 1000 10e6 $&fband
setplot previous
wrdata noise_density.txt onoise_spectrum

* the same to ffull, for the rms over the full band
noise v(xdut.xchain.ctle_outp, xdut.xchain.ctle_outn) vlight lin 2000 10e6 $&ffull
setplot previous
wrdata noise_density_full.txt onoise_spectrum
.endc
.end
