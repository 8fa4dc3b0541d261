.subckt ota_pair vss inp inn d1 d2 tail

* input pair, abba, 80 um2 a side
xm1a d1 inp tail vss sg13_lv_nmos w=4u l=10u $ outer finger, pair sigma near 0.67 mV
xm2a d2 inn tail vss sg13_lv_nmos w=4u l=10u $ inner finger
xm2b d2 inn tail vss sg13_lv_nmos w=4u l=10u
xm1b d1 inp tail vss sg13_lv_nmos w=4u l=10u

* dummies at both ends, tied off
xd1 vss vss vss vss sg13_lv_nmos w=4u l=10u $ one finger of the pair
xd2 vss vss vss vss sg13_lv_nmos w=4u l=10u
.ends
