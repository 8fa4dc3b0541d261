ctle_rise: CTLE in the whole chain, fed by the TIA with the photodiode and loaded by the LA: rise of its differential gain from 100 MHz to 1 GHz
* the configuration lists ctle alone, so the other leaves come in as schematics
.include bench/chain.spice
.include design/tia_core.spice
.include design/apd_bias.spice
.include design/la.spice
.include design/bias.spice
.include design/ota_pair.spice
.include design/offset_amplifier.spice
.param rate = 1

* mean photocurrent of each setting's binding input, 80 uApp at 2.5 Gb/s and 40 uApp at 1.25 Gb/s
.param imean = {rate ? 48.89u : 24.4u}
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 dc {imean/51e-6} ac 1

* 1 GH closes the offset loop for the operating point and opens it for AC
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan_ota vcan viello_chain
lhold vcan_ota vcan 1g
.nodeset v(vcan_ota)=0.6

.control
set num_threads=1
save v(xdut.xpath.tia_out) v(xdut.xpath.tia_ref) v(xdut.xpath.ctle_outp) v(xdut.xpath.ctle_outn)
ac dec 100 1e7 1e10
let gain_db = db((v(xdut.xpath.ctle_outp) - v(xdut.xpath.ctle_outn)) / (v(xdut.xpath.tia_ref) - v(xdut.xpath.tia_out)))
meas ac gain_100m_db find gain_db at=100e6
meas ac gain_1g_db find gain_db at=1e9
let rise_db_per_dec = gain_1g_db - gain_100m_db
echo "gain_100m_db = $&gain_100m_db"
echo "gain_1g_db = $&gain_1g_db"
echo "rise_db_per_dec = $&rise_db_per_dec"
.endc
.end
