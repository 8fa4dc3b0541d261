dark_margin: the cancellation sink's current in the dark against the replica's standing current
.include bench/chain.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 dc 0 ac 1

* the loop closes for the operating point and is held open for AC
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan_ota vcan viello_chain
lhold vcan_ota vcan 1g
.nodeset v(vcan_ota)=0.6

.control
set num_threads=1
op
let main_v = v(xdut.xpath.tia_out) - v(pd)
let replica_v = v(xdut.xpath.xtia.rout) - v(xdut.xpath.xtia.rin)
set main_v = "$&main_v"
set replica_v = "$&replica_v"

* the feedback resistance: with vcan held, a photocurrent flows through it alone
ac lin 1 1e3 1e3
let rf = real((v(pd) - v(xdut.xpath.tia_out)) / i(v.xpd.vsense))
let rf_kohm = rf / 1e3
echo "rf_kohm = $&rf_kohm"

* currents into the tia inputs from their feedback, in main-stage units; the replica is half scale
let sink_ua = $main_v / rf * 1e6
let standing_ua = $replica_v / rf * 1e6
let offset_ua = sink_ua - standing_ua
echo "sink_ua = $&sink_ua"
echo "standing_ua = $&standing_ua"
echo "offset_ua = $&offset_ua"
.endc
.end
