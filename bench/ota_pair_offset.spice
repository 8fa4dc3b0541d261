ota_pair_offset: input-referred offset of the cancellation OTA's input pair, under mismatch
.include design/bias.spice
.include design/offset_amplifier.spice

vdd vdd 0 {vdd}

* the ota's own tail: the bias block's iref_ota through ota_bias; the other references load copies of
* their blocks' reference diodes
xbias vdd 0 iref_tia iref_ctle iref_ota iref_la bias
xreft iref_tia iref_tia 0 0 sg13_lv_nmos w=22u l=1u ng=10 $ as xmb0 in tia
xrefc iref_ctle iref_ctle 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 $ as xmref in ctle
xrefl iref_la iref_la 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 $ as xmref in la
xtail vdd 0 iref_ota vbf tail_b ota_bias
vtail tail tail_b 0

* inputs at the sense dividers' common mode
vcm cm 0 {0.495*vdd}
vtrim inp_dc cm dc 0
vinp inp inp_dc dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180

* drains on the first stage's mirror diode, a copy of xm4 that carries d2's current; d1 held at the same level
vd2 dm d2 0
xm4a dm dm s4a vdd sg13_lv_pmos w=2.5u l=10u $ stack of four as in offset_amplifier
xm4b s4a dm s4b vdd sg13_lv_pmos w=2.5u l=10u
xm4c s4b dm s4c vdd sg13_lv_pmos w=2.5u l=10u
xm4d s4c dm vdd vdd sg13_lv_pmos w=2.5u l=10u
ed1 d1m 0 dm 0 1
vd1 d1m d1 0

xdut 0 inp inn d1 d2 tail ota_pair

.control
set num_threads=1
op
let tail_na = i(vtail) * 1e9
echo "tail_na = $&tail_na"
let drain_drop_v = v(vdd) - v(dm)
echo "drain_drop_v = $&drain_drop_v"
let split = i(vd1) - i(vd2)
set offset_current = "$&split"
ac lin 1 1 1
let gm = real(i(vd1) - i(vd2))
let vos_mv = $offset_current / gm * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
