photodiode model alone: responsivity, bandwidth and its own noise
.include ../../bench/photodiode.spice

vlight light 0 dc 1 ac 1
vk k 0 1.2
vsense a 0 0
xpd light a k photodiode

* noiseless and noisy loads for the noise runs
xpdn light an k photodiode
rquiet an 0 1k noisy=0
xpdr light ar k photodiode
rloud ar 0 1k

.control
set num_threads=1
ac dec 100 1e6 1e10
let h = db(i(vsense)/51e-6)
meas ac responsivity find i(vsense) at=1e6
meas ac f3db when h=-3.0103
meas ac loss_1g25 find h at=1.25e9
let resp = responsivity / 1e-3
echo "responsivity_a_per_w = $&resp"
echo "f3db_hz = $&f3db"
echo "loss_1g25_db = $&loss_1g25"
noise v(an) vlight dec 20 1e7 2.5e9
setplot noise2
echo "quiet_noise_v = $&onoise_total"
noise v(ar) vlight dec 20 1e7 2.5e9
setplot noise4
echo "loud_noise_v = $&onoise_total"
.endc
.end
