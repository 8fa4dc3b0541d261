tia_bw: main tia with the photodiode, loaded by the ctle, 2.5 gb/s setting
.include design/tia.spice
.include design/ctle.spice
.include design/bias.spice
.include bench/photodiode.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrate rate_drive 0 {vdd}
rrate rate_drive rate 1k

* mean photocurrent of the 80 uapp input, 48.9 ua at 51 ma/w
vlight light 0 dc 0.9586 ac 1
xpd light pd vpd photodiode

* the sink takes the mean photocurrent from a copy of itself, as the closed loop would
ibal vdd vcan dc 48.9u
xmbal vcan vcan 0 0 sg13_lv_nmos w=8u l=1u ng=2
ccan vcan 0 10p

xbias vdd 0 iref_tia iref_ctle iref_ota iref_la bias
xtia vdd 0 vpd rate pd out ref vcan iref_tia tia
xctle vdd 0 rate ref out ctle_outp ctle_outn iref_ctle ctle
rota iref_ota vdd 10k
rla iref_la vdd 10k

.control
op
ac dec 100 1e6 20e9
let zt = abs(v(out) / i(v.xpd.vsense))
let zt_db = db(zt)
meas ac zt_mid find zt_db at=20e6
let zt_kohm = 10^(zt_mid/20) / 1e3
echo "zt_kohm = $&zt_kohm"
let zt_half = zt_mid - 3
meas ac f3db when zt_db=zt_half fall=last
let bw_ghz = f3db / 1e9
echo "bw_ghz = $&bw_ghz"
meas ac zt_peak max zt_db
let peak_db = zt_peak - zt_mid
echo "peak_db = $&peak_db"
.endc
.end
