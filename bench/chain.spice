* the receiver's testbench fixture in the specification's assembly: the blocks, the photodiode and its dark dummy,
* the sampler load, the static pins and the start of the operating point; a bench adds vdd, vpd (on vdd), the light
* and xdut, an instance of viello_chain or of bias and viello_path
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

* the avalanche mode's pins: apd and the trim low, apdctl on vss with no converter fitted
vapd_pin apd 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vapdctl apdctl 0 0

xpd light pd vpd photodiode
xpdr pdr vpd dark_photodiode
xload vdds 0 outp outn sampler_load

* a start for the operating point near the balanced loop, which the solver misses at some corners
.nodeset v(outp)={vdd-0.12} v(outn)={vdd-0.12} v(vcan)=0.6
+ v(xdut.xpath.tia_out)=0.73 v(xdut.xpath.tia_ref)=0.73
