* front end in the avalanche assembly at one operating point: the photodiode on the converter's output, the TIA,
* the CTLE and the cancellation loop, loaded by the LA and the sampler, apd high and the trim code {trim}
* the sensitivity command writes the title, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and these parameters above it:
*   imean (the mean primary photocurrent in A, also a .csparam), rate (1 for 2.5 Gb/s), trim (0 to 31), ripple (0),
*   f1 and lines (the model's frequency lines k*f1, k = 1 .. lines), fband (top of the noise band), ffull (top of the full band)
* the records are per volt of light, 51 uA of primary photocurrent, as in bench/frontend_small_signal.spice
.include bench/apd_chain.spice

vdd vdd 0 {vdd}
vlight light 0 dc {imean/51e-6} ac 1
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
* noopiter: as in the offset bench
option noopiter
* spice's default tolerance, as the analysis is linear: at 1e-4 the closed loop's operating point was missed in slow, cold cases
option reltol=1e-3
set wr_singlescale
set wr_vecnames
op
let ctle_cm = (v(xdut.xpath.ctle_outp) + v(xdut.xpath.ctle_outn)) / 2
echo "ctle_cm = $&ctle_cm"
* the multiplication: the diode's current over its primary photocurrent, and the bias that sets it
let apd_m = i(v.xpd.vsense) / imean
let apd_vpd = v(vpd)
let apd_reverse = v(vpd) - v(pd)
echo "apd_m = $&apd_m"
echo "apd_vpd = $&apd_vpd"
echo "apd_reverse = $&apd_reverse"

* each block's response in its place in the chain, per volt of light:
* the photocurrent out of the ladder, the tia's differential output, the last ctle stage
ac lin $&lines $&f1 $&fstop
let ipd_re = real(i(v.xpd.vsense))
let ipd_im = imag(i(v.xpd.vsense))
let tia_re = real(v(xdut.xpath.tia_ref) - v(xdut.xpath.tia_out))
let tia_im = imag(v(xdut.xpath.tia_ref) - v(xdut.xpath.tia_out))
let ctle_re = real(v(xdut.xpath.ctle_outp) - v(xdut.xpath.ctle_outn))
let ctle_im = imag(v(xdut.xpath.ctle_outp) - v(xdut.xpath.ctle_outn))
wrdata response_lines.txt ipd_re ipd_im tia_re tia_im ctle_re ctle_im

* the same on a logarithmic sweep, for the datasheet's response curve
ac dec 40 1e6 20e9
let ipd_re = real(i(v.xpd.vsense))
let ipd_im = imag(i(v.xpd.vsense))
let tia_re = real(v(xdut.xpath.tia_ref) - v(xdut.xpath.tia_out))
let tia_im = imag(v(xdut.xpath.tia_ref) - v(xdut.xpath.tia_out))
let ctle_re = real(v(xdut.xpath.ctle_outp) - v(xdut.xpath.ctle_outn))
let ctle_im = imag(v(xdut.xpath.ctle_outp) - v(xdut.xpath.ctle_outn))
wrdata response_sweep.txt ipd_re ipd_im tia_re tia_im ctle_re ctle_im

* output noise density at the last CTLE stage over the band, 10 MHz to the bit rate, which the model integrates
noise v(xdut.xpath.ctle_outp, xdut.xpath.ctle_outn) vlight lin 1000 10e6 $&fband
setplot previous
wrdata noise_density.txt onoise_spectrum

* the same to ffull, for the rms over the full band
noise v(xdut.xpath.ctle_outp, xdut.xpath.ctle_outn) vlight lin 2000 10e6 $&ffull
setplot previous
wrdata noise_density_full.txt onoise_spectrum
.endc
.end
