.subckt bias vdd vss iref_tia iref_ctle iref_ota iref_la

* constant-gm core, 25 uA a branch at tt
xmp1 vn vp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 $ long for output resistance, vsg 0.53 V at ss_cold
xmp2 vp vp vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xmn1 vn vn vss vss sg13_lv_nmos w=4u l=2u ng=1 $ strong inversion, i ~ 1/(mu r^2)
xmn2 vp vn vs vss sg13_lv_nmos w=4u l=2u ng=1 m=4 $ k = 4
xr1 vs vss vss rppd w=2u l=42u $ 5.5 kohm, sets 25 uA at tt

* start-up, a constant 1 to 2.7 uA over the corners once the core runs
xms1 xs vss vdd vdd sg13_lv_pmos w=0.5u l=10u
xms2 xs vn vss vss sg13_lv_nmos w=2u l=1u
xms3 vp xs vn vss sg13_lv_nmos w=1u l=1u

* output mirrors, 50 uA each at tt and 30 uA at ss_cold
xmo1 iref_tia vp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ saturated to vdd - 0.35 V at ss_cold
xmo2 iref_ctle vp vdd vdd sg13_lv_pmos w=80u l=2u ng=8
xmo3 iref_ota vp vdd vdd sg13_lv_pmos w=80u l=2u ng=8
xmo4 iref_la vp vdd vdd sg13_lv_pmos w=80u l=2u ng=8
.ends
