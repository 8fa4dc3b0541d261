.subckt tia vdd vss rate apd in rin out ref vcan iref

xcore vdd vss rate rateb in out rin rout vcan iref vbl tia_core

* avalanche mode: the junctions fall from 480 and 240 fF at 0.6 V to 223 and 111 fF at 12.3 V, so apd switches
* the difference back onto both inputs; the replica's dummy is a dark half-area diode on pdr, off the ip
xcam in cam cap_cmim w=13.1u l=13.1u $ 257 fF, 480 less 223 fF; at the mim's -10 % it peaks less than 480 fF of junction
xsam cam apd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ under 100 ohm at ss_cold, a 26 ps corner with the capacitor
xcar rin car cap_cmim w=9.25u l=9.25u $ 128 fF, half of xcam, the replica's time constants as the main input's
xsar car apd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* reference low-pass
xrref rout ref vss rppd w=1u l=155u $ 40k
xcref ref vss cap_cmim w=26u l=26u $ 1 pF, corner 4 MHz

* rate inverter
xinvn rateb rate vss vss sg13_lv_nmos w=1u l=0.13u
xinvp rateb rate vdd vdd sg13_lv_pmos w=2u l=0.13u

* bias mirrors
xmb0 iref iref vss vss sg13_lv_nmos w=22u l=1u ng=10 $ iref diode, 2.2u units as xmbs
xmb1 vblr iref vss vss sg13_lv_nmos w=22u l=1u ng=10 $ 50 uA to the bleed diode
xmb2 vblr vblr vdd vdd sg13_lv_pmos w=9.4u l=0.5u ng=2 $ 1/34 of the main bleed
xrbl vblr vbl vss rppd w=1u l=192u $ 50k, vbl noise filter
xcbl vbl vdd cap_cmim w=36.5u l=36.5u $ 2 pF, corner 1.6 MHz, holds vbl against cgd

* wire loads, 0.1 fF/um
cw_rin rin vss 2f $ 20 um
cw_rout rout vss 4f $ 40 um
cw_rateb rateb vss 10f $ 100 um
cw_vblr vblr vss 2f
cw_ref ref vss 2f

.ends tia
