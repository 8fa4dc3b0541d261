ota_pair_offset: input-referred offset of the cancellation ota's input pair, under mismatch

* bias as in the ota: dividers' common mode, 46 nA tail, drains one pmos stack below the supply
vdd vdd 0 {vdd}
vcm cm 0 {0.495*vdd}
vtrim inp_dc cm dc 0
vinp inp inp_dc dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
itail tail 0 46n
vd1 d1 0 {vdd - 0.41}
vd2 d2 0 {vdd - 0.41}

xdut 0 inp inn d1 d2 tail ota_pair

.control
set num_threads=1
op
let split = i(vd1) - i(vd2)
set offset_current = "$&split"
ac lin 1 1 1
let gm = real(i(vd1) - i(vd2))
let vos_mv = $offset_current / gm * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
