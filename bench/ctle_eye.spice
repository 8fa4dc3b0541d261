* the receiver with the 80 uApp PRBS7 light at 2.5 Gb/s, recorded at the last CTLE stage, for the model_check command
* the command writes the title, $SIGNOFF_HEADER and $SIGNOFF_NETLIST above it
.include bench/chain.spice
.include build/stim/prbs7_2g5.spice
.param rate = 1

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
xlight light prbs7_2g5
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain

.control
set num_threads=1
save v(xdut.xpath.ctle_outp) v(xdut.xpath.ctle_outn)
tran 1p $&prbs7_2g5_stop 0 5p
let vdiff = v(xdut.xpath.ctle_outp) - v(xdut.xpath.ctle_outn)
set wr_singlescale
set wr_vecnames
wrdata ctle_eye.txt vdiff
.endc
.end
