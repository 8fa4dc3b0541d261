* the avalanche assembly less the converter's link to apdctl: the blocks, the photodiode and its dark dummy on the
* converter's output vpd, the sampler load, apd high and the trim code {trim} (0 to 31), and the start of the
* operating point; bench/apd_chain.spice links the converter, and a loop bench breaks that link
* 1 V of light is 1 mW, and 51 uA of primary photocurrent
.include design/tia.spice
.include design/offset_loop.spice
.include design/viello.spice
.include bench/photodiode.spice
.include bench/converter.spice
.include bench/sampler_load.spice

* the sampler's supply and the static pins follow vdd, each through a pad's 1 kOhm
esampler vdds 0 vdd 0 1
erate rate_drive 0 vdd 0 {rate}
rrate rate_drive rate 1k
eapd apd_drive 0 vdd 0 1
rapd apd_drive apd 1k
etrim0 trim0_drive 0 vdd 0 {floor(trim / 1) - 2 * floor(trim / 2)}
etrim1 trim1_drive 0 vdd 0 {floor(trim / 2) - 2 * floor(trim / 4)}
etrim2 trim2_drive 0 vdd 0 {floor(trim / 4) - 2 * floor(trim / 8)}
etrim3 trim3_drive 0 vdd 0 {floor(trim / 8) - 2 * floor(trim / 16)}
etrim4 trim4_drive 0 vdd 0 {floor(trim / 16) - 2 * floor(trim / 32)}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

* the junctions at the trimmed bias, near 12.3 V
xpd light pd vpd photodiode vr=12.3
xpdr pdr vpd dark_photodiode vr=12.3
xload vdds 0 outp outn sampler_load

* a start for the operating point near the balanced loop and the bias vpd0 that the bench expects: from 12.9 V
* the eye's op at ss_cold, where the trimmed bias is 12.26 V, found its way only by the transient fallback
.nodeset v(outp)={vdd-0.12} v(outn)={vdd-0.12} v(vcan)=0.6
+ v(xdut.xpath.tia_out)=0.73 v(xdut.xpath.tia_ref)=0.73 v(vpd)={vpd0}
