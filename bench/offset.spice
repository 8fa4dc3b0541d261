offset: input-referred offset current after the cancellation loop, under mismatch
.include design/tia.spice
.include design/offset_loop.spice
.include design/viello.spice
.include bench/photodiode.spice
.include bench/sampler_load.spice

* mean photocurrent of the binding input of each rate, 48.9 ua or 24.4 ua
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vsampler vdds 0 {vdd}
vrate rate_drive 0 {rate*vdd}
rrate rate_drive rate 1k
vlight light 0 dc {0.4793 + 0.4793*rate} ac 1

* the loop closes for the operating point and is held open for ac
xpd light pd vpd photodiode
xdut vdd 0 vpd pd rate outp outn vcan_ota vcan viello_chain
lhold vcan_ota vcan 1g

* a start for the operating point near the balanced loop, which the solver misses at some corners
.nodeset v(outp)={vdd-0.12} v(outn)={vdd-0.12} v(vcan)=0.6 v(vcan_ota)=0.6 v(xdut.tia_out)=0.73 v(xdut.tia_ref)=0.73
xload vdds 0 outp outn sampler_load

.control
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
