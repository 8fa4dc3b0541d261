bias_startup: constant-gm bias from a linear supply ramp of tramp, all nodes at 0 v at t=0
.include design/bias.spice

.param tstop_s = {tramp > 1e-5 ? tramp + 200u : tramp + 20u}
.param tmax_s = {tramp > 1e-5 ? 50n : 10n}

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vramp ramp 0 {tramp}

xb vdd 0 ptia pctle pota pla bias

* block inputs: diode-connected nmos, pin 0.55 to 0.7 v
vs_ctle pctle pctle1 0
xl_tia ptia ptia 0 0 sg13_lv_nmos w=2u l=1u
xl_ctle pctle1 pctle1 0 0 sg13_lv_nmos w=2u l=1u
xl_ota pota pota 0 0 sg13_lv_nmos w=2u l=1u
xl_la pla pla 0 0 sg13_lv_nmos w=2u l=1u

.tran 1n {tstop_s} 0 {tmax_s} uic

.control
set num_threads=1
save i(vs_ctle) v(ramp) v(vdd)
run
let iout = i(vs_ctle)
set wr_singlescale
set wr_vecnames
wrdata startup.txt iout
let ramp_end = v(ramp)[length(v(ramp)) - 1]
let final_ua = iout[length(iout) - 1] * 1e6
echo "ramp_end_s = $&ramp_end"
echo "final_ua = $&final_ua"
.endc
.end
