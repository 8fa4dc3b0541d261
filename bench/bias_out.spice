bias_out: the bias with every block that it feeds, at an operating point, the light at the 48.89 uA mean and both loops closed
* the configuration lists bias alone, so the other leaves come in as schematics
.include bench/chain.spice
.include design/tia_core.spice
.include design/apd_bias.spice
.include design/ctle.spice
.include design/la.spice
.include design/ota_pair.spice
.include design/offset_amplifier.spice
.param rate = 1

* mean photocurrent of the 80 uApp input
.param imean = 48.89u
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 dc {imean/51e-6}

* the bias at the top, so that its four outputs can be probed; 1 GH closes the offset loop for the operating point
xbias vdd 0 iref_tia iref_ctle iref_ota iref_la bias
xpath vdd 0 pd pdr rate apd outp outn vcan_ota vcan la_vg3 la_vg3 iref_tia iref_ctle iref_ota iref_la viello_path
lhold vcan_ota vcan 1g
.probe i(xbias,3) i(xbias,4) i(xbias,5) i(xbias,6)
.nodeset v(vcan_ota)=0.6 v(xpath.tia_out)=0.73 v(xpath.tia_ref)=0.73

.control
set num_threads=1
* each output's current out of the bias, and the least and the greatest of the four
op
let op_tia_ua = -i(xbias:iref_tia) * 1e6
let op_ctle_ua = -i(xbias:iref_ctle) * 1e6
let op_ota_ua = -i(xbias:iref_ota) * 1e6
let op_la_ua = -i(xbias:iref_la) * 1e6
let i_min_ua = op_tia_ua
let i_max_ua = op_tia_ua
foreach out op_ctle_ua op_ota_ua op_la_ua
  if $out < i_min_ua
    let i_min_ua = $out
  end
  if $out > i_max_ua
    let i_max_ua = $out
  end
end
echo "op_tia_ua = $&op_tia_ua"
echo "op_ctle_ua = $&op_ctle_ua"
echo "op_ota_ua = $&op_ota_ua"
echo "op_la_ua = $&op_la_ua"
echo "i_min_ua = $&i_min_ua"
echo "i_max_ua = $&i_max_ua"
.endc
.end
