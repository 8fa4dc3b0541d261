eye_2g5: receiver at 2.5 Gb/s, 80 uApp PRBS7 light, sampler load
.include bench/chain.spice
.include build/stim/prbs7_2g5.spice
.param rate = 1

vdd vdd 0 {vdd}
.csparam supply_v = {vdd}
vpd vpd 0 {vdd}
xlight light prbs7_2g5
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
save v(outp) v(outn) i(vdd)
* klu: the extracted chain's transient 1.5 times quicker than with sparse, the same supply current to 7 digits over 6 ns at tt
option klu
tran 1p $&prbs7_2g5_stop 0 5p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff
meas tran supply avg i(vdd) from=2n to=$&prbs7_2g5_stop
let power_mw = -supply * supply_v * 1e3
echo "power_mw = $&power_mw"
.endc
.end
