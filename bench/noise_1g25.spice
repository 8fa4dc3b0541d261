noise_1g25: input-referred noise, 10 MHz to 1.25 GHz, at the last CTLE stage, 1.25 Gb/s setting
.include bench/chain.spice
.param rate = 0

* mean photocurrent of the 40 uApp binding input
.param imean = 24.44u
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 dc {imean/51e-6} ac 1
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
* spice's default tolerance, as the analysis is linear: at 1e-4 the closed loop's operating point was missed in slow, cold cases
option reltol=1e-3
op
ac lin 1 112e6 112e6
let zt = abs((v(xdut.xpath.ctle_outp) - v(xdut.xpath.ctle_outn)) / i(v.xpd.vsense))
let zt_kohm = zt / 1e3
echo "zt_kohm = $&zt_kohm"
set zt_ohm = "$&zt"
noise v(xdut.xpath.ctle_outp, xdut.xpath.ctle_outn) vlight lin 1000 10e6 1.25e9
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
