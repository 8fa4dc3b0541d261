.subckt offset_amplifier vdd vss senp senn vcan iref inp inn d1 d2 tail

* sense dividers, 4 over 5 units, 125 kohm, cm 0.555 of the la output
xrt1 senp p1 vss rppd w=2u l=106u $ 13.8 kohm units
xrt2 p1 p2 vss rppd w=2u l=106u
xrt3 p2 p3 vss rppd w=2u l=106u
xrt4 p3 mp vss rppd w=2u l=106u
xrb1 mp p5 vss rppd w=2u l=106u
xrb2 p5 p6 vss rppd w=2u l=106u
xrb3 p6 p7 vss rppd w=2u l=106u
xrb4 p7 p8 vss rppd w=2u l=106u
xrb5 p8 vss vss rppd w=2u l=106u
xrt5 senn n1 vss rppd w=2u l=106u
xrt6 n1 n2 vss rppd w=2u l=106u
xrt7 n2 n3 vss rppd w=2u l=106u
xrt8 n3 mn vss rppd w=2u l=106u
xrb6 mn n5 vss rppd w=2u l=106u
xrb7 n5 n6 vss rppd w=2u l=106u
xrb8 n6 n7 vss rppd w=2u l=106u
xrb9 n7 n8 vss rppd w=2u l=106u
xrb10 n8 vss vss rppd w=2u l=106u

* rc low-pass, 5 to 7 MHz over the corners, 4.3 MHz at ss_hot once drawn
xrlp mp inp vss rppd w=2u l=106u $ one unit, with the divider's 31 kohm
xrln mn inn vss rppd w=2u l=106u
xclp inp vss cap_cmim w=16u l=16u $ 0.38 pF
xcln inn vss cap_cmim w=16u l=16u

* first stage's load, 45 nA a side at tt and 25 nA at ss_cold; the pair itself is ota_pair, beside this cell
xm3a d1 d2 s3a vdd sg13_lv_pmos w=2.5u l=10u $ stack of four, l = 40 um in all, vsg near vsg of xm6
xm3b s3a d2 s3b vdd sg13_lv_pmos w=2.5u l=10u
xm3c s3b d2 s3c vdd sg13_lv_pmos w=2.5u l=10u
xm3d s3c d2 vdd vdd sg13_lv_pmos w=2.5u l=10u
xm4a d2 d2 s4a vdd sg13_lv_pmos w=2.5u l=10u $ stack of four, matched to xm3
xm4b s4a d2 s4b vdd sg13_lv_pmos w=2.5u l=10u
xm4c s4b d2 s4c vdd sg13_lv_pmos w=2.5u l=10u
xm4d s4c d2 vdd vdd sg13_lv_pmos w=2.5u l=10u
xcd2 d2 vdd cap_cmim w=26u l=26u m=7 $ 7.1 pF to vdd for supply rejection, mirror doublet near 2 kHz, below every ugf

* bias from iref
xbias vdd vss iref vbf tail ota_bias

* second stage and miller capacitor
xm6 o d1 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 $ 50 uA, gm 1.2 mS for noise
xm7 o vbf vss vss sg13_lv_nmos w=50u l=2u ng=50 $ 50 units
xcc d1 o cap_cmim w=26u l=26u m=8 $ 8.1 pF, slew 6 mV/us at ss_cold; its bottom plate on the driven node

* output filter, 0.8 MHz; the large capacitors of this cell are drawn as 26 um tiles of 1.01 pF
xrf o vcan vss rppd w=2u l=30u $ 3.9 kohm
xcf vcan vss cap_cmim w=26u l=26u m=36 $ 36.5 pF for 1 nV/rtHz at 10 MHz
.ends

* the first stage's tail and the second stage's gate, from iref; a subcircuit of its own, so that the input
* pair's bench can run on them
.subckt ota_bias vdd vss iref vbf tail
xmr iref iref vss vss sg13_lv_nmos w=50u l=2u ng=50 $ 50 units of 1 uA
xmb pb iref vss vss sg13_lv_nmos w=1u l=2u ng=1 $ one unit
xmpd pb pb vdd vdd sg13_lv_pmos w=50u l=4u ng=50 $ 50 units of 20 nA
xmpc nb pb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ one unit
xmnd nb nb vss vss sg13_lv_nmos w=3u l=10u ng=3 $ 3 units
xmt tail nb vss vss sg13_lv_nmos w=10u l=10u ng=10 $ 50 nA at ss_cold, which set the slew after power-up
xrb iref vbf vss rppd w=0.5u l=100u $ 52 kohm, filters the sink gate
xcb vbf vss cap_cmim w=26u l=26u m=4 $ 4 pF, 760 kHz
.ends
