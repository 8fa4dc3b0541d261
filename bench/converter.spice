* bench model of the external boost converter that biases the photodiode in the avalanche assembly: its output
* regulated to vfb (1 + r1/r2) + r1 ictl, ictl being the current that the ip sinks from its feedback node fb
* vfb is the corner's parameter, the converter's reference within its 2 % tolerance

.subckt converter fb out ripple=0 fripple=1meg

* the application's feedback divider, r1 from the regulated output, r2 to ground
r1 reg fb 1meg
r2 fb 0 110k

* error integrator, closed-loop pole at 2 kHz: d(vreg)/dt = 2 pi 2 kHz / beta (vfb - v(fb)), beta = r2 / (r1 + r2)
bint 0 xi i = {1n * 2 * pi * 2k * (1meg + 110k) / 110k} * ({vfb} - v(fb))
cint xi 0 1n
* output between the input rail and the 15 V ceiling
dceil xi ceil dclamp
vceil ceil 0 15
dfloor floor xi dclamp
vfloor floor 0 3.3
* no temperature law: the clamps stand for the converter's own limits, not for junctions
.model dclamp d is=1e-14 n=0.1 xti=0 eg=0.01
ereg reg 0 xi 0 1

* switching ripple on the output capacitor, then the output rc filter to the photodiode, corner 17 kHz
vrip reg rip dc 0 sin(0 {ripple / 2} {fripple})
rf rip out 200
cf out 0 47n

.ends
