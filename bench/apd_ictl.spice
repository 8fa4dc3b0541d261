apd_ictl: the avalanche bias's control current into the converter's feedback node, apd high, no light
* ictl at code 16 at 27 C, its slope from -40 to 85 C, and at the corner's temperature codes 0 and 31 and apd low
.include design/apd_bias.spice
.include bench/converter.spice

vdd vdd 0 {vdd}
* static pins follow vdd: 1 or 0 on the c sources
bapd apd 0 v = v(vdd) * v(capd)
btrim0 trim0 0 v = v(vdd) * v(c0)
btrim1 trim1 0 v = v(vdd) * v(c1)
btrim2 trim2 0 v = v(vdd) * v(c2)
btrim3 trim3 0 v = v(vdd) * v(c3)
btrim4 trim4 0 v = v(vdd) * v(c4)
vcapd capd 0 1
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 1

* the cancellation sink's gate near its dark standing current, well below the limit
vcan vcan 0 0.45

* the converter regulates apdctl to vfb; vsense reads the current that the cell sinks
xconv fb vapd converter
vsense fb apdctl 0
xdut vdd 0 apd trim0 trim1 trim2 trim3 trim4 vcan apdctl apd_bias

.control
set num_threads=1
save i(vsense) v(vapd) v(apdctl)

* at the corner's temperature
alter vc4 dc=0
op
let ictl_code0_ua = i(vsense) * 1e6
echo "ictl_code0_ua = $&ictl_code0_ua"
alter vc0 dc=1
alter vc1 dc=1
alter vc2 dc=1
alter vc3 dc=1
alter vc4 dc=1
op
let ictl_code31_ua = i(vsense) * 1e6
echo "ictl_code31_ua = $&ictl_code31_ua"
alter vcapd dc=0
op
let ictl_apd_low_na = i(vsense) * 1e9
echo "ictl_apd_low_na = $&ictl_apd_low_na"
alter vcapd dc=1
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
op
let ictl_corner_ua = i(vsense) * 1e6
echo "ictl_corner_ua = $&ictl_corner_ua"
let vapd_corner = v(vapd)
echo "vapd_corner = $&vapd_corner"

* code 16 over temperature
option temp=-40
op
let i_cold = i(vsense) * 1e6
echo "ictl_cold_ua = $&i_cold"
set icold = $&i_cold
option temp=85
op
let i_hot = i(vsense) * 1e6
echo "ictl_hot_ua = $&i_hot"
set ihot = $&i_hot
* the converter must still hold apdctl at vfb here, or the hot figures are void
let apdctl_hot_v = v(apdctl)
echo "apdctl_hot_v = $&apdctl_hot_v"
option temp=27
op
let ictl_ua = i(vsense) * 1e6
echo "ictl_ua = $&ictl_ua"
let slope_na_per_k = ($ihot - $icold) * 1e3 / 125
echo "slope_na_per_k = $&slope_na_per_k"
.endc
.end
