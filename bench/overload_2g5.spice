overload_2g5: receiver at 2.5 Gb/s, 250 uApp PRBS7 light with a mean of 153 uA, sampler load
.include bench/chain.spice
.include build/stim/prbs7_2g5_overload.spice
.param rate = 1

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
xlight light prbs7_2g5_overload
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
save v(outp) v(outn)
* klu: the extracted chain's transient 1.5 times quicker than with sparse, the same supply current to 7 digits over 6 ns at tt
option klu
tran 1p $&prbs7_2g5_overload_stop 0 5p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff
.endc
.end
