la_loop: loop gain of the LA's swing replica in the chain, broken for AC between its amplifier and the replica gate
.include bench/chain.spice
.param rate = 1

* imean is the mean light: at the binding input's mean the offset loop balances the stages; far past
* the sink's range it cannot, and the CTLE holds the stages at their limit
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 dc {imean/51e-6}

* the bias at the top with every block on its outputs; 1 GH closes the swing-replica loop for the
* operating point and opens it for AC, 1 F injects at the replica gate
xbias vdd 0 iref_tia iref_ctle iref_ota iref_la bias
xpath vdd 0 pd pdr rate apd outp outn vcan vcan la_vg3 la_vgr iref_tia iref_ctle iref_ota iref_la viello_path
lbreak la_vg3 la_vgr 1g
cinject la_vgr inject 1
vinject inject 0 dc 0 ac 1
.nodeset v(xpath.tia_out)=0.73 v(xpath.tia_ref)=0.73

.control
set num_threads=1
* spice's default tolerance, as the analysis is linear: at 1e-4 the closed loop's operating point was missed in slow, cold cases
option reltol=1e-3
op
let vid_v = v(xpath.ctle_outp) - v(xpath.ctle_outn)
echo "vid_v = $&vid_v"
ac dec 20 10 10e9
let loop = -v(la_vg3) / v(la_vgr)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_re loop_im
.endc
.end
