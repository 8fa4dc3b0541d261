* bench model of the p-well/deep n-well photodiode, an rc ladder for its diffusion tail, with its avalanche
* multiplication and its bias-dependent junction; 1 V at light stands for 1 mW of light

* multiplication, m = 1 / (1 - (v/vbr)^n), fitted to 51 mA/W at 0.5 V, 272 mA/W at 12.3 V (m = 5.3) and 1.03 A/W
* at 12.8 V; breakdown rising 0.1 %/K, an assumption not measured on this diode
.param pd_vbr = 12.97 pd_n = 3.94 pd_tcbr = 1e-3
* 1 - (v/vbr)^n held above mfloor by a softplus, so that the current stays finite past breakdown (m at most 100)
* and the solver never meets the pole; v/vbr held under 1.5, where m is at its ceiling, so that the solver's
* trial points far outside do not overflow the power (an op at ss_cold met 5e81)
.param pd_mfloor = 0.01
* junction: linearly graded (grading exponent 1/3, built-in 0.7 V), an assumption; 480 fF at 0.6 V, 223 fF at 12.3 V
.param pd_phi = 0.7 pd_grade = {1/3} pd_cj0 = {480f * (1 + 0.6 / 0.7) ** (1 / 3)}
.func pd_mult(v) {1 / (pd_mfloor * (1 + ln(1 + exp((1 - pow(min(max(v, 0) / (pd_vbr * (1 + pd_tcbr * (temper - 27))), 1.5), pd_n)
+ - pd_mfloor) / pd_mfloor))))}
.func pd_cap(vr, area) {area * pd_cj0 / (1 + vr / pd_phi) ** pd_grade}
* the junction is linear within a run, at the capacitance of the assembly's reverse bias vr: the bias moves by
* under 0.3 V in a specification's run and by under 1.5 V over temperature in the avalanche assembly, 3 % of
* the capacitance there; a charge-based law held tia_step at ff_cold, 1.25 Gb/s, past 30 minutes

.subckt photodiode light anode cathode vr=0.6

* optical power into the ladder, 1 mA per mW
gin 0 n0 light 0 1m

* diffusion ladder
* a drift share of 0.2 in series with eight r||c sections of a diffusion line, tau 0.917 ns
* the resistors carry no thermal noise, because diffusion adds none
rdrift n0 n1 200 noisy=0
r1 n1 n2 648.5 noisy=0
c1 n1 n2 573.2f
r2 n2 n3 72.05 noisy=0
c2 n2 n3 573.2f
r3 n3 n4 25.94 noisy=0
c3 n3 n4 573.2f
r4 n4 n5 13.23 noisy=0
c4 n4 n5 573.2f
r5 n5 n6 8.006 noisy=0
c5 n5 n6 573.2f
r6 n6 n7 5.359 noisy=0
c6 n6 n7 573.2f
r7 n7 n8 3.837 noisy=0
c7 n7 n8 573.2f
r8 n8 0 23.12 noisy=0
c8 n8 0 71.45f

* photocurrent out of the anode, 51 mA/W times the multiplication at the reverse bias
bph cathode sense i = {51u} * v(n0) * pd_mult(v(cathode, anode))
vsense sense anode 0

* junction
cj cathode anode {pd_cap(vr, 1)}

.ends

* the replica's input dummy: a dark photodiode of half the area beside the main one, with the same junction
.subckt dark_photodiode anode cathode vr=0.6
cj cathode anode {pd_cap(vr, 0.5)}
.ends
