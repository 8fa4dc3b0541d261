bias_startup: the bias and every block that it feeds, from a linear supply ramp of tramp, all nodes at 0 V at t=0
.include bench/chain.spice
.param rate = 1

.param tstop_s = {tramp > 1e-5 ? tramp + 200u : tramp + 20u}
* a step of up to 1 us lost the solution halfway up the 1 ms ramp at ss_cold
.param tmax_s = {tramp > 1e-5 ? 0.2u : 10n}
.csparam tstop_s = {tstop_s}
.csparam tmax_s = {tmax_s}
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vpd vpd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vramp ramp 0 {tramp}
vlight light 0 0

* the bias at the top, so that its four outputs can be probed; each block's reference device and filter load them
xbias vdd 0 iref_tia iref_ctle iref_ota iref_la bias
xpath vdd 0 pd pdr rate apd outp outn vcan vcan la_vg3 la_vg3 iref_tia iref_ctle iref_ota iref_la viello_path
.probe i(xbias,3) i(xbias,4) i(xbias,5) i(xbias,6)

.control
set num_threads=1
* the corner's own settled currents, out of the bias, at the full supply
op
let op_tia_ua = -i(xbias:iref_tia) * 1e6
let op_ctle_ua = -i(xbias:iref_ctle) * 1e6
let op_ota_ua = -i(xbias:iref_ota) * 1e6
let op_la_ua = -i(xbias:iref_la) * 1e6
echo "op_tia_ua = $&op_tia_ua"
echo "op_ctle_ua = $&op_ctle_ua"
echo "op_ota_ua = $&op_ota_ua"
echo "op_la_ua = $&op_la_ua"

save xbias:iref_tia#branch xbias:iref_ctle#branch xbias:iref_ota#branch xbias:iref_la#branch ramp
tran 1n $&tstop_s 0 $&tmax_s uic
let i_tia = -i(xbias:iref_tia)
let i_ctle = -i(xbias:iref_ctle)
let i_ota = -i(xbias:iref_ota)
let i_la = -i(xbias:iref_la)
set wr_singlescale
set wr_vecnames
wrdata startup.txt i_tia i_ctle i_ota i_la
let ramp_end = v(ramp)[length(v(ramp)) - 1]
echo "ramp_end_s = $&ramp_end"
.endc
.end
