la_ac: LA in the whole chain with the photodiode and the sampler load, 2.5 Gb/s setting: differential gain from the CTLE outputs to the sampler
* the configuration lists la alone, so the other leaves come in as schematics
.include bench/chain.spice
.include design/tia_core.spice
.include design/apd_bias.spice
.include design/ctle.spice
.include design/bias.spice
.include design/ota_pair.spice
.include design/offset_amplifier.spice
.param rate = 1

* mean photocurrent of the 80 uApp input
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
save v(xdut.xpath.ctle_outp) v(xdut.xpath.ctle_outn) v(outp) v(outn)
ac dec 100 1e6 20e9
let gain = abs((v(outp) - v(outn)) / (v(xdut.xpath.ctle_outp) - v(xdut.xpath.ctle_outn)))
let gain_dbv = db(gain)
meas ac gain_mid find gain_dbv at=100e6
let gain_db = gain_mid
echo "gain_db = $&gain_db"
let gain_half = gain_mid - 3
meas ac f3db when gain_dbv=gain_half fall=last
let bw_ghz = f3db / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
