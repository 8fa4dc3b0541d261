sense_filter: the offset loop's sense divider and low-pass, from the LA output to the OTA's input pair, in the whole chain, 2.5 Gb/s setting
* the configuration lists offset_amplifier alone, so the other leaves come in as schematics
.include bench/chain.spice
.include design/tia_core.spice
.include design/apd_bias.spice
.include design/ctle.spice
.include design/la.spice
.include design/bias.spice
.include design/ota_pair.spice
.param rate = 1

* mean photocurrent of the 80 uApp input; the light's small signal reaches the divider through the la
.param imean = 48.89u
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 dc {imean/51e-6} ac 1

* 1 GH closes the offset loop for the operating point and opens it for AC
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan_ota vcan viello_chain
lhold vcan_ota vcan 1g
.nodeset v(vcan_ota)=0.6

.control
set num_threads=1
save outp outn xdut.xpath.xloop.inp xdut.xpath.xloop.inn
ac dec 50 1e5 1e9
let h = (v(xdut.xpath.xloop.inp) - v(xdut.xpath.xloop.inn)) / (v(outp) - v(outn))
let h_db = db(h)
meas ac h_low find h_db at=1e5
let ratio = 10^(h_low/20)
echo "ratio = $&ratio"
let h_half = h_low - 3
meas ac f3db when h_db=h_half fall=1
let corner_mhz = f3db / 1e6
echo "corner_mhz = $&corner_mhz"
op
let cm_v = (v(xdut.xpath.xloop.inp) + v(xdut.xpath.xloop.inn)) / 2
echo "cm_v = $&cm_v"
.endc
.end
