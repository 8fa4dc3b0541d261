.subckt tia_core vdd vss rate rateb in out rin rout vcan vbs vbl

* main stage
xm1 out in vss vss sg13_lv_nmos w=48u l=0.13u ng=12 $ 2.5 mA at tt, narrow for low cgd
xrd vdd out vss rsil w=1u l=115u $ rd 800 ohm, gain 6 at ss_cold
xmbl out vbl vdd vdd sg13_lv_pmos w=320u l=0.5u ng=64 $ bleed 1.9 mA, wide for vdsat at ss_hot
xrf out in vss rsil w=0.5u l=177u $ 2.4k fixed branch
xrfs in fs vss rsil w=0.5u l=158u $ 2.4k less the switch at tt
xtgn fs rate out vss sg13_lv_nmos w=8u l=0.13u ng=2 $ rate switch, output end
xtgp fs rateb out vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ 230 ohm at tt, 270 at ss_hot

* cancellation sink
xms in vcan vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 220 uA under vdd-0.3 at ss_hot, 4 uA at 0.25 v

* replica stage, half of main
xm1r rout rin vss vss sg13_lv_nmos w=24u l=0.13u ng=6 $ half of xm1
xrdr1 vdd rd1 vss rsil w=1u l=115u $ two main units in series
xrdr2 rd1 rout vss rsil w=1u l=115u
xmblr rout vbl vdd vdd sg13_lv_pmos w=160u l=0.5u ng=32 $ half of xmbl
xrfr1 rout rf1 vss rsil w=0.5u l=177u $ two main units in series
xrfr2 rf1 rin vss rsil w=0.5u l=177u
xrfsr1 rin rf2 vss rsil w=0.5u l=158u $ two switched units
xrfsr2 rf2 fsr vss rsil w=0.5u l=158u
xtgnr fsr rate rout vss sg13_lv_nmos w=4u l=0.13u ng=1 $ half of main switch
xtgpr fsr rateb rout vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ half of xtgp
xmbs rin vbs vss vss sg13_lv_nmos w=4.4u l=1u ng=2 $ 11.5 uA, 23 uA main-equivalent

* wire loads, 0.1 fF/um
cw_in in vss 4f $ 40 um
cw_out out vss 6f $ 60 um
cw_fs fs vss 2f $ 20 um
cw_rin rin vss 4f $ 40 um
cw_rout rout vss 6f $ 60 um
cw_fsr fsr vss 2f $ 20 um
cw_vbl vbl vss 8f $ 80 um

.ends tia_core
