* strongarm input pair at the sampling instant, precharge and tail held on, so the la sees the gate and miller load without a clock
.subckt sampler_load vdd vss inp inn
xm1 dn inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ input pair of the sampler
xm2 dp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ input pair of the sampler
xmt tail vdd vss vss sg13_lv_nmos w=1u l=1u $ tail held on, about 0.1 mA at tt
xp1 dn vss vdd vdd sg13_lv_pmos w=2u l=0.13u $ precharge device held on
xp2 dp vss vdd vdd sg13_lv_pmos w=2u l=0.13u $ precharge device held on
.ends
