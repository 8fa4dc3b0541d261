offset: input-referred offset current after the cancellation loop, under mismatch
.include bench/chain.spice

* mean photocurrent of the binding input of each rate, 48.89 uA or 24.44 uA
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 dc {(rate > 0.5 ? 48.89u : 24.44u)/51e-6} ac 1

* the loop closes for the operating point and is held open for AC
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan_ota vcan viello_chain
lhold vcan_ota vcan 1g
.nodeset v(vcan_ota)=0.6

.control
set num_threads=1
* noopiter: straight to gmin stepping; the chain's first Newton fails in most runs, and after it the ss_cold op fell to the transient fallback
option noopiter
op
let vout_mv = (v(outp) - v(outn)) * 1e3
echo "vout_mv = $&vout_mv"
set vout_v = "$&v(outp)"
set voutn_v = "$&v(outn)"
ac lin 1 1e3 1e3
let zf = real((v(outp) - v(outn)) / i(v.xpd.vsense))
let zf_kohm = zf / 1e3
echo "zf_kohm = $&zf_kohm"
let ios_ua = ($vout_v - $voutn_v) / zf * 1e6
echo "ios_ua = $&ios_ua"
.endc
.end
