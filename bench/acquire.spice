acquire: the offset loop finding its operating point, with DC light
.include bench/chain.spice

* powerup = 1: every supply ramps from 0 in 1 us with the light at ito; else the light steps from ifrom to ito
* at 1 us, with an edge of 0.3 UI; dc values are the final point, the waveforms' first values the start
.param tstep = 1u
.param tedge = {rate > 0.5 ? 120p : 240p}
.param vstart = {powerup > 0.5 ? 0 : vdd}
.param istart = {ifrom}
.param lstart = {powerup > 0.5 ? ito : istart}
.csparam powerup = {powerup}
.csparam tstep = {tstep}
vdd vdd 0 dc {vdd} pwl(0 {vstart} {tstep} {vdd})
vpd vpd 0 dc {vdd} pwl(0 {vstart} {tstep} {vdd})
vlight light 0 dc {ito/51e-6} ac 1 pwl(0 {lstart/51e-6} {tstep} {lstart/51e-6} {tstep+tedge} {ito/51e-6})
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
* the final point: the tia's output difference, and its transimpedance at 10 MHz, above the loop's
* crossing and below the tia's pole, which turns a residual current into volts; spice's default tolerance for
* these, as in the linear benches: at 1e-4 the final point at 150 uA was missed at ss_cold
option reltol=1e-3
op
let final_v = v(xdut.xpath.tia_out) - v(xdut.xpath.tia_ref)
echo "final_v = $&final_v"
ac lin 1 10e6 10e6
let rf = abs((v(xdut.xpath.tia_out) - v(xdut.xpath.tia_ref)) / i(v.xpd.vsense))
echo "rf_ohm = $&rf"
echo "step_s = $&tstep"

option reltol=1e-4
save xdut.xpath.tia_out xdut.xpath.tia_ref
if powerup > 0.5
  tran 0.2u 401u uic
else
  tran 0.2u 401u
end
let tia_diff = v(xdut.xpath.tia_out) - v(xdut.xpath.tia_ref)
set wr_singlescale
set wr_vecnames
wrdata lock.txt tia_diff
.endc
.end
