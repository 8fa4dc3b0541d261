* avalanche-mode bias: the control current sunk from the external converter's feedback node (apdctl)
* ictl = n*vt*ln(k)/r of a weak-inversion core on rppd, plus a trim current on rsil alone,
* less what the current limit steals
.subckt apd_bias vdd vss apd trim0 trim1 trim2 trim3 trim4 vcan apdctl

* enable
xinvn apdb apd vss vss sg13_lv_nmos w=0.5u l=0.13u $ static pin, minimum inverter
xinvp apdb apd vdd vdd sg13_lv_pmos w=1u l=0.13u

* main core, about 1.9 uA a branch at tt: delta-vgs of an 8:1 pair in weak inversion over rppd
xmp1 x1m vpm vdd vdd sg13_lv_pmos w=4u l=4u $ long for the mirror ratio, vsg 0.6 V at ss_cold
xmp2 vpm vpm vdd vdd sg13_lv_pmos w=4u l=4u
xmc1 x1m x1m vnm vss sg13_lv_nmos w=1u l=2u $ narrow cascode diode, holds the pair's drains near vn + 0.2 V
xmc2 vpm x1m d2m vss sg13_lv_nmos w=8u l=1u $ wide, so that the large device stays saturated at ff_hot
xmn1 vnm vnm vss vss sg13_lv_nmos w=20u l=1u ng=4 $ w/l 20 at 1.9 uA, weak inversion at every corner
xmn2 d2m vnm vsm vss sg13_lv_nmos w=20u l=1u ng=4 m=8 $ k = 8
xrm1 vsm rm1 vss rppd w=2u l=143u $ rppd alone gives the main part's slope, near 2900 ppm/K
xrm2 rm1 vss vss rppd w=2u l=143u
xsm1 xsm apdb vdd vdd sg13_lv_pmos w=0.5u l=10u $ start-up, weak pull-up while enabled
xsm2 xsm x1m vss vss sg13_lv_nmos w=2u l=1u $ releases the start-up once the cascode diode conducts
xsm3 vpm xsm vnm vss sg13_lv_nmos w=1u l=1u
xsm4 xsm apdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xem1 vpm apd vdd vdd sg13_lv_pmos w=1u l=0.13u $ off switches while apd is low
xem2 vnm apdb vss vss sg13_lv_nmos w=1u l=0.13u

* trim core, about 2 uA a branch: delta-vgs of a 4:1 pair over rsil alone, 3300 - 3100 ppm/K, flat
xtp1 x1t vpt vdd vdd sg13_lv_pmos w=1u l=4u m=32 $ 32 units of the 64 nA lsb
xtp2 vpt vpt vdd vdd sg13_lv_pmos w=1u l=4u m=32
xtc1 x1t x1t vnt vss sg13_lv_nmos w=1u l=2u
xtc2 vpt x1t d2t vss sg13_lv_nmos w=8u l=1u
xtn1 vnt vnt vss vss sg13_lv_nmos w=20u l=1u ng=4
xtn2 d2t vnt vst vss sg13_lv_nmos w=20u l=1u ng=4 m=4 $ k = 4, the smaller delta-vgs keeps the rsil short
xrt1 vst rt1 vss rsil w=0.5u l=208u $ 8 segments of rsil
xrt2 rt1 rt2 vss rsil w=0.5u l=208u
xrt3 rt2 rt3 vss rsil w=0.5u l=208u
xrt4 rt3 rt4 vss rsil w=0.5u l=208u
xrt5 rt4 rt5 vss rsil w=0.5u l=208u
xrt6 rt5 rt6 vss rsil w=0.5u l=208u
xrt7 rt6 rt7 vss rsil w=0.5u l=208u
xrt8 rt7 vss vss rsil w=0.5u l=208u
xst1 xst apdb vdd vdd sg13_lv_pmos w=0.5u l=10u
xst2 xst x1t vss vss sg13_lv_nmos w=2u l=1u
xst3 vpt xst vnt vss sg13_lv_nmos w=1u l=1u
xst4 xst apdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xet1 vpt apd vdd vdd sg13_lv_pmos w=1u l=0.13u
xet2 vnt apdb vss vss sg13_lv_nmos w=1u l=0.13u

* sum into the output mirror: main part and code x lsb
xmo d vpm vdd vdd sg13_lv_pmos w=4.4u l=4u m=2 $ 2.2 main branches: 12 nA/K at tt, as the diode's breakdown less the tia input's 0.16 mV/K asks
xtb0 tb0 vpt vdd vdd sg13_lv_pmos w=1.3u l=4u m=1 $ binary units of the trim core, lsb 84 nA at tt, 70 at ss and 102 at ff
xtb1 tb1 vpt vdd vdd sg13_lv_pmos w=1.3u l=4u m=2
xtb2 tb2 vpt vdd vdd sg13_lv_pmos w=1.3u l=4u m=4
xtb3 tb3 vpt vdd vdd sg13_lv_pmos w=1.3u l=4u m=8
xtb4 tb4 vpt vdd vdd sg13_lv_pmos w=1.3u l=4u m=16
xts0 tb0 trim0 d vss sg13_lv_nmos w=1u l=0.13u $ pass switches, vgs 0.5 V or more at d
xts1 tb1 trim1 d vss sg13_lv_nmos w=1u l=0.13u
xts2 tb2 trim2 d vss sg13_lv_nmos w=1u l=0.13u
xts3 tb3 trim3 d vss sg13_lv_nmos w=1u l=0.13u
xts4 tb4 trim4 d vss sg13_lv_nmos w=1u l=0.13u
xsbp sb vpt vdd vdd sg13_lv_pmos w=1u l=4u m=7 $ flat 0.45 uA off the sum: the trim found codes 30 at ss and 8 at ff with 0.58
xsbn sb sb vss vss sg13_lv_nmos w=4u l=4u
xsbo d sb vss vss sg13_lv_nmos w=4u l=4u
xod d d vss vss sg13_lv_nmos w=4u l=4u $ long for the output's drain at 0.8 V against the diode's 0.5 V
xout od d vss vss sg13_lv_nmos w=4u l=4u
xoen apdctl apd od vss sg13_lv_nmos w=2u l=2u $ series switch: off, the stack leaks under 1 nA to 27 C at ff
xeo d apdb vss vss sg13_lv_nmos w=1u l=0.13u $ holds the output off while apd is low

* current limit: a sense copy of the cancellation sink compared with a flat reference, integrated, and
* a degenerated nmos that steals from the output mirror's input
xlsen ls vcan vss vss sg13_lv_nmos w=0.5u l=1u $ 1/16 of xms, same length
xlsw lp apd ls vss sg13_lv_nmos w=1u l=0.13u $ sense off while apd is low
xllp lp lp vdd vdd sg13_lv_pmos w=8u l=2u
xllo v1 lp vdd vdd sg13_lv_pmos w=1u l=2u $ 1/8 again, 1/128 of the sink
xlref v2 vpt vdd vdd sg13_lv_pmos w=1u l=4u m=22 $ reference for 150 uA of mean diode current: 135 to 150 uA over the corners, 23 units held 161 at ff_cold
xlr1 v1 vss vss rppd w=2u l=510u $ both near 90 mV at the threshold, which steers the tail 10:1 at rest
xlr2 v2 vss vss rppd w=2u l=510u
xlt tail vpt vdd vdd sg13_lv_pmos w=0.25u l=24u $ tail of a few nA, sets the integrator's rate with xlc: 0.5 um crossed at 1.09 kHz with 58 deg at ff_cold
xla na v1 tail tail sg13_lv_pmos w=4u l=4u $ weak inversion, wells on the tail
xlb nb v2 tail tail sg13_lv_pmos w=4u l=4u
xlna na na vss vss sg13_lv_nmos w=1u l=4u $ symmetric ota, output from near vss to near vdd
xlnb nb nb vss vss sg13_lv_nmos w=1u l=4u
xlno vx na vss vss sg13_lv_nmos w=0.33u l=4u $ output a third of the pair's current: 1 um crossed at 1.7 kHz with 43 deg at ff_cold
xlnc pc nb vss vss sg13_lv_nmos w=1u l=4u
xlpc pc pc vdd vdd sg13_lv_pmos w=1u l=4u
xlpo vx pc vdd vdd sg13_lv_pmos w=0.33u l=4u
xlc1 vx vss cap_cmim w=66.54u l=66.54u $ integrator, 40 pF in six tiles: near 1 kHz crossing at 430 uA/V by hand
xlc2 vx vss cap_cmim w=66.54u l=66.54u
xlc3 vx vss cap_cmim w=66.54u l=66.54u
xlc4 vx vss cap_cmim w=66.54u l=66.54u
xlc5 vx vss cap_cmim w=66.54u l=66.54u
xlc6 vx vss cap_cmim w=66.54u l=66.54u
xlvx vx apdb vss vss sg13_lv_nmos w=0.5u l=0.13u $ empties the integrator while apd is low
xlst d vx sst vss sg13_lv_nmos w=1u l=2u $ steal, weak enough to stay off with vx at rest, 0.15 V at ff_hot
xlrs sst vss vss rppd w=2u l=231u $ degeneration, the steal reaches the whole output below vx = 0.9 V
.ends apd_bias
