tia_step_apd: main and replica step response in the avalanche assembly, dark, apd high
.include bench/apd_chain.spice

vdd vdd 0 {vdd}

* the step: a 2 V edge at 3 ns through 1 MOhm into pd and 2 MOhm into pdr, 2 uA and 1 uA as the specification's
* vpd ramp puts through the junction and its half-area dummy; megohm sources, so that the inputs keep the junctions'
* own capacitance at the converter's bias and the step does not pass the converter's output filter
vstep step 0 pwl(0 0 3n 0 3.001n 2)
rstep step pd 1meg
rstepr step pdr 2meg

* the receiver, dark, its tia loaded by the ctle
vlight light 0 0
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
* noopiter: as in the offset bench
option noopiter
save v(xdut.xpath.tia_out) v(xdut.xpath.xtia.rout) v(vpd)
* spice's default tolerance, as in the linear benches: at 1e-4 the op at ss_cold came only from the transient fallback
option reltol=1e-3
* at most 5 ps a step, as in the eyes; 2 ps gave 0.01 to 0.03 points less overshoot at 2.5 Gb/s
tran 5p 16n
let mb = (time ge 1n) and (time le 3n)
let mr = (time ge 3n) and (time le 13n)
let mf = (time ge 12.5n) and (time le 13n)
let v0 = mean(v(xdut.xpath.tia_out)*mb)/mean(mb)
let vf = mean(v(xdut.xpath.tia_out)*mf)/mean(mf)
let vpk = vecmin(v(xdut.xpath.tia_out) + (1-mr)*2)
let r0 = mean(v(xdut.xpath.xtia.rout)*mb)/mean(mb)
let rf = mean(v(xdut.xpath.xtia.rout)*mf)/mean(mf)
let rpk = vecmin(v(xdut.xpath.xtia.rout) + (1-mr)*2)
let ov = ((v0 - vpk) - (v0 - vf)) / (v0 - vf) * 100
let rov = ((r0 - rpk) - (r0 - rf)) / (r0 - rf) * 100
if ov < 0
  let ov = 0
end
if rov < 0
  let rov = 0
end
let step_mv = (v0 - vf) * 1e3
let ref_step_mv = (r0 - rf) * 1e3
let vpd_v = mean(v(vpd)*mb)/mean(mb)
echo "overshoot_pct = $&ov"
echo "ref_overshoot_pct = $&rov"
echo "step_mv = $&step_mv"
echo "ref_step_mv = $&ref_step_mv"
echo "vpd_v = $&vpd_v"
.endc
.end
