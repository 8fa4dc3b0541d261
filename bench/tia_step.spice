tia_step: main and replica step response through the photodiode junction and the dummy
.include bench/chain.spice

vdd vdd 0 {vdd}

* vpd ramp: 2 uA through 480 fF from 3 ns to 13 ns
vpd vpd 0 pwl(0 {vdd} 3n {vdd} 13n {vdd+2u/480f*10n})

* the receiver, dark, its tia loaded by the ctle
vlight light 0 0
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
save v(xdut.xpath.tia_out) v(xdut.xpath.xtia.rout)
* klu: the extracted chain's transient 1.5 times quicker than with sparse, the same supply current to 7 digits over 6 ns at tt
option klu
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
echo "overshoot_pct = $&ov"
echo "ref_overshoot_pct = $&rov"
.endc
.end
