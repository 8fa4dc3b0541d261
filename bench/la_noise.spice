* the limiting amplifier alone, its inputs at the CTLE's output common mode, loaded by the sampler
* the model adds the LA's input-referred noise to the CTLE's, which the front-end run takes with the LA as its load,
* so a source stands at the LA's input here, where that noise is defined
* the sensitivity command writes the title, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the parameters
*   cm (the CTLE's output common mode from the front-end run) and the .csparam lines fband and ffull above it
.include bench/sampler_load.spice

vdd vdd 0 {vdd}
vsampler vdds 0 {vdd}
vcm cm 0 {cm}
vin inp cm dc 0 ac 1

xbias vdd 0 iref_tia iref_ctle iref_ota iref_la bias
rtia iref_tia vdd 10k noisy=0
rctle iref_ctle vdd 10k noisy=0
rota iref_ota vdd 10k noisy=0
xla vdd 0 inp cm outp outn iref_la vg3 vg3 la
xload vdds 0 outp outn sampler_load

.control
set num_threads=1
op
noise v(outp, outn) vin lin 1000 10e6 $&fband
setplot previous
set wr_singlescale
set wr_vecnames
wrdata la_noise_density.txt inoise_spectrum
noise v(outp, outn) vin lin 2000 10e6 $&ffull
setplot previous
wrdata la_noise_density_full.txt inoise_spectrum
.endc
.end
