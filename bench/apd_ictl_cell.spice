apd_ictl_cell: the avalanche bias in the avalanche assembly with the whole chain, trim code 16, in the dark: the control current into the converter's feedback node at the corner's temperature, then with apd low and with the supply absent
* the configuration lists apd_bias alone, so the other leaves come in as schematics
.include bench/apd_chain.spice
.include design/tia_core.spice
.include design/ctle.spice
.include design/la.spice
.include design/bias.spice
.include design/ota_pair.spice
.include design/offset_amplifier.spice
.param rate = 1
.param trim = 16
.param ripple = 0
.param vpd0 = 12.9

* dark: code 16 is untrimmed, and at ff_cold it holds the diode past breakdown, where any light runs into
* the current limit and the figure would be the limit's
.param imean = 0
vdd vdd 0 {vdd}
vlight light 0 dc {imean/51e-6}

* vsense reads the current that the cell sinks from the converter's feedback node;
* 1 GH closes the offset loop for the operating point
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl_cell outp outn vcan_ota vcan viello_chain
vsense apdctl apdctl_cell 0
lhold vcan_ota vcan 1g
.nodeset v(vcan_ota)=0.6

.control
set num_threads=1
* noopiter: as in the offset bench
option noopiter
save i(vsense) v(apdctl) v(vcan) v(vpd) i(v.xpd.vsense)
op
let ictl_ua = i(vsense) * 1e6
echo "ictl_ua = $&ictl_ua"
* the converter must hold apdctl at vfb, or the figure is void
let apdctl_v = v(apdctl)
echo "apdctl_v = $&apdctl_v"
let vcan_v = v(vcan)
echo "vcan_v = $&vcan_v"
let vpd_v = v(vpd)
echo "vpd_v = $&vpd_v"
let idiode_ua = i(v.xpd.vsense) * 1e6
echo "idiode_ua = $&idiode_ua"
* off: apd low, then the supply absent with the converter still holding apdctl at vfb
alter @eapd[gain]=0
op
let ictl_off_na = i(vsense) * 1e9
echo "ictl_off_na = $&ictl_off_na"
alter vdd dc=0
op
let ictl_unpowered_na = i(vsense) * 1e9
echo "ictl_unpowered_na = $&ictl_unpowered_na"
.endc
.end
