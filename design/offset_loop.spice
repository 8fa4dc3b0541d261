* the cancellation amplifier: the input pair ota_pair and everything beside it, offset_amplifier
.subckt offset_loop vdd vss senp senn vcan iref
xpair vss inp inn d1 d2 tail ota_pair
xamp vdd vss senp senn vcan iref inp inn d1 d2 tail offset_amplifier

* wire loads between the two cells, 0.1 fF/um
cw_inp inp vss 5f $ 50 um
cw_inn inn vss 5f $ 50 um
cw_d1 d1 vss 8f $ 80 um
cw_d2 d2 vss 8f $ 80 um
cw_tail tail vss 3f $ 30 um
.ends
