eye_apd_2g5: receiver at 2.5 Gb/s in the avalanche assembly, 80 uApp of multiplied PRBS7 light, sampler load
.include bench/apd_chain.spice
.include build/stim/prbs7_2g5.spice
.param rate = 1

vdd vdd 0 {vdd}
.csparam supply_v = {vdd}
* the stimulus gives 80 uApp at 51 mA/W; the light is scaled by 1/mgain, so that the diode's multiplication
* brings its current back to 80 uApp
xlight light_m prbs7_2g5
elight light 0 light_m 0 {1/mgain}
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
* noopiter: as in the offset bench
option noopiter
save v(outp) v(outn) i(vdd) v(vpd) i(v.xpd.vsense) v(light)
* spice's default tolerance, as in the linear benches: at 1e-4 the op at ss_cold came only from the transient fallback
option reltol=1e-3
tran 1p $&prbs7_2g5_stop 0 5p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff
meas tran supply avg i(vdd) from=2n to=$&prbs7_2g5_stop
let power_mw = -supply * supply_v * 1e3
echo "power_mw = $&power_mw"
* the diode's bias and its multiplication over the measured bits, the mean diode current over the mean primary
meas tran vpd_v avg v(vpd) from=2n to=$&prbs7_2g5_stop
meas tran idiode avg i(v.xpd.vsense) from=2n to=$&prbs7_2g5_stop
meas tran lmean avg v(light) from=2n to=$&prbs7_2g5_stop
let mult = idiode / (51e-6 * lmean)
echo "vpd_v = $&vpd_v"
echo "mult = $&mult"
.endc
.end
