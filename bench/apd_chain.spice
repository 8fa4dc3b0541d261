* the receiver's testbench fixture in the avalanche assembly: bench/apd_assembly.spice with the converter's feedback
* node on apdctl; a bench adds vdd, the light and xdut, an instance of viello_chain, and gives trim (0 to 31), vpd0
* (the bias it expects, the start of its operating point) and
* ripple (the converter's peak-to-peak switching ripple before its output filter, at 1 MHz)
.include bench/apd_assembly.spice
xconv apdctl vpd converter ripple={ripple}
