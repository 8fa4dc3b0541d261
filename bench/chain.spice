* the receiver's testbench fixture: the blocks, the photodiode, the sampler load, the rate pin and the start of
* the operating point; a bench adds vdd, vpd, the light and xdut, an instance of viello_chain or of bias and viello_path
* 1 V of light is 1 mW, and 51 uA of photocurrent, so a bench writes its light as {imean/51e-6}
.include design/tia.spice
.include design/offset_loop.spice
.include design/viello.spice
.include bench/photodiode.spice
.include bench/sampler_load.spice

* the sampler's supply and the static rate pin follow vdd, through a pad's 1 kOhm
esampler vdds 0 vdd 0 1
erate rate_drive 0 vdd 0 {rate}
rrate rate_drive rate 1k

xpd light pd vpd photodiode
xload vdds 0 outp outn sampler_load

* a start for the operating point near the balanced loop, which the solver misses at some corners
.nodeset v(outp)={vdd-0.12} v(outn)={vdd-0.12} v(vcan)=0.6
+ v(xdut.xpath.tia_out)=0.73 v(xdut.xpath.tia_ref)=0.73
