.subckt bias vdd vss iref_tia iref_ctle iref_ota iref_la

* constant-gm core, 25 uA a branch at tt
xmp1 vn vp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 $ unit, 25 uA, long for output resistance
xmp2 vp vp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 $ unit diode, vsg 0.53 v at ss_cold
xmn1 vn vn vss vss sg13_lv_nmos w=4u l=2u ng=1 $ strong inversion, i ~ 1/(mu r^2)
xmn2 vp vn vs vss sg13_lv_nmos w=4u l=2u ng=1 m=4 $ k = 4, one matched unit
xr1 vs vss vss rppd w=2u l=42u $ 5.5 kohm, sets 25 uA at tt

* start-up, off once the core runs
xms1 xs vss vdd vdd sg13_lv_pmos w=0.5u l=10u $ weak pull-up, 0.3 uA
xms2 xs vn vss vss sg13_lv_nmos w=2u l=1u $ pulls xs low once vn is up
xms3 vp xs vn vss sg13_lv_nmos w=1u l=1u $ kicks vp down, vn up

* output mirrors, 50 uA each at tt
xmo1 iref_tia vp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ two units, saturated to vdd-0.35 at ss_cold
xmo2 iref_ctle vp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ two units
xmo3 iref_ota vp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ two units
xmo4 iref_la vp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ two units

* wire loads, 0.1 ff/um
cw_vp vp vss 20f $ 200 um gate line along the mirrors
cw_vn vn vss 3f $ 30 um
cw_vs vs vss 3f $ 30 um
cw_xs xs vss 1f $ 10 um
.ends
