noise_apd_2g5: input-referred noise in the avalanche assembly, 10 MHz to 2.5 GHz, at the last CTLE stage, 2.5 Gb/s setting
.include bench/apd_chain.spice
.param rate = 1

* mean diode current of the 80 uApp binding input, 48.89 uA after the multiplication, so {48.89u/mgain} of primary
.param imean = 48.89u
vdd vdd 0 {vdd}
vlight light 0 dc {imean/mgain/51e-6} ac 1
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
* noopiter: as in the offset bench
option noopiter
* spice's default tolerance, as the analysis is linear, as in noise_2g5
option reltol=1e-3
op
let idiode = i(v.xpd.vsense)
let mult = idiode / (51e-6 * v(light))
let vpd_v = v(vpd)
let idiode_ua = idiode * 1e6
echo "vpd_v = $&vpd_v"
echo "idiode_ua = $&idiode_ua"
echo "mult = $&mult"
ac lin 1 158e6 158e6
* referred to the diode's current, so the multiplication is inside the transimpedance
let zt = abs((v(xdut.xpath.ctle_outp) - v(xdut.xpath.ctle_outn)) / i(v.xpd.vsense))
let zt_kohm = zt / 1e3
echo "zt_kohm = $&zt_kohm"
set zt_ohm = "$&zt"
noise v(xdut.xpath.ctle_outp, xdut.xpath.ctle_outn) vlight lin 1000 10e6 2.5e9
* the density's integral by the trapezoid rule on the even grid, which ends on the bit rate
setplot previous
let s2 = onoise_spectrum * onoise_spectrum
let last = length(s2) - 1
let df = (frequency[last] - frequency[0]) / last
let total = sqrt(df * (mean(s2) * length(s2) - (s2[0] + s2[last]) / 2))
let irn_ua = total / $zt_ohm * 1e6
echo "irn_ua = $&irn_ua"
.endc
.end
