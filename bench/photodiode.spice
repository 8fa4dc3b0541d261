* bench model of the p-well/deep n-well photodiode, an rc ladder for its diffusion tail
* 1 V at light stands for 1 mW of light

.subckt photodiode light anode cathode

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

* photocurrent out of the anode, 51 mA/W
gph cathode sense n0 0 51u
vsense sense anode 0

* junction
cj anode cathode 480f

.ends
