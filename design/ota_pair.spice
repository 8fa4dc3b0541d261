.subckt ota_pair vss inp inn d1 d2 tail

* input pair, abba, 40 um2 a device
xm1 d1 inp tail vss sg13_lv_nmos w=4u l=10u ng=2 $ 40 um2, pair sigma 0.87 mV
xm2 d2 inn tail vss sg13_lv_nmos w=4u l=10u ng=2 $ 40 um2, pair sigma 0.87 mV

* dummies at both ends, tied off
xd1 vss vss vss vss sg13_lv_nmos w=2u l=10u ng=1 $ one finger of the pair
xd2 vss vss vss vss sg13_lv_nmos w=2u l=10u ng=1 $ one finger of the pair
.ends
