tia_bw: main TIA in the whole chain with the photodiode, the CTLE loaded by the LA, 2.5 Gb/s setting
* the configuration lists tia_core alone, so the other leaves come in as schematics
.include bench/chain.spice
.include design/ctle.spice
.include design/apd_bias.spice
.include design/la.spice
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
save v(xdut.xpath.tia_out) i(v.xpd.vsense)
ac dec 100 1e6 20e9
let zt = abs(v(xdut.xpath.tia_out) / i(v.xpd.vsense))
let zt_db = db(zt)
meas ac zt_mid find zt_db at=20e6
let zt_kohm = 10^(zt_mid/20) / 1e3
echo "zt_kohm = $&zt_kohm"
let zt_half = zt_mid - 3
meas ac f3db when zt_db=zt_half fall=last
let bw_ghz = f3db / 1e9
echo "bw_ghz = $&bw_ghz"
meas ac zt_peak max zt_db
let peak_db = zt_peak - zt_mid
echo "peak_db = $&peak_db"
.endc
.end
