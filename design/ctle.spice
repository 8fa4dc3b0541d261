.subckt ctle vdd vss rate inp inn outp outn iref

* reference
xmref iref iref vss vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 2.5 uA/um, low vdsat for the tails

* rate inverter
xinvp rateb rate vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn rateb rate vss vss sg13_lv_nmos w=0.5u l=0.13u

* stage 1, rsil degeneration tracks the tia feedback
xt1p s1p iref vss vss sg13_lv_nmos w=120u l=0.5u ng=24 $ 300 uA
xt1n s1n iref vss vss sg13_lv_nmos w=120u l=0.5u ng=24
xm1p o1n inp s1p vss sg13_lv_nmos w=60u l=0.3u ng=12 $ lowest vth for headroom at a 0.65 V input, gm sets the ctle noise
xm1n o1p inn s1n vss sg13_lv_nmos w=60u l=0.3u ng=12
xrl1p vdd o1p vss rppd w=1u l=2.55u $ 725 ohm, gain ahead of stage 2 noise
xrl1n vdd o1n vss rppd w=1u l=2.55u
xrs1 s1p s1n vss rsil w=0.5u l=27u $ 380 ohm, 1 + gm*r/2 near 1.8
xcs1 s1p s1n cap_cmim w=17.2u l=17.2u $ 440 fF, zero near 0.95 GHz
xcx1p s1p x1p cap_cmim w=13.3u l=13.3u $ with its twin moves the zero near 0.43 GHz at 1.25 Gb/s
xsw1p x1p rateb s1n vss sg13_lv_nmos w=16u l=0.13u ng=2 $ terminals near 0.25 V, under 150 ohm at ss_hot
xcx1n s1n x1n cap_cmim w=13.3u l=13.3u
xsw1n x1n rateb s1p vss sg13_lv_nmos w=16u l=0.13u ng=2
* the 2.5 Gb/s setting shorts the idle capacitors, whose switch nodes would otherwise float at leakage levels
xk1p x1p rate s1p vss sg13_lv_nmos w=1u l=0.13u
xk1n x1n rate s1n vss sg13_lv_nmos w=1u l=0.13u

* stage 2
xt2p s2p iref vss vss sg13_lv_nmos w=120u l=0.5u ng=24 $ 300 uA
xt2n s2n iref vss vss sg13_lv_nmos w=120u l=0.5u ng=24
xm2p o2n o1p s2p vss sg13_lv_nmos w=18u l=0.13u ng=6 $ 17 uA/um
xm2n o2p o1n s2n vss sg13_lv_nmos w=18u l=0.13u ng=6
xrl2p vdd o2p vss rppd w=1u l=2.4u $ 690 ohm
xrl2n vdd o2n vss rppd w=1u l=2.4u
xrs2 s2p s2n vss rppd w=2u l=1.8u $ 270 ohm, 1 + gm*r/2 near 1.45
xcs2 s2p s2n cap_cmim w=27u l=27u $ 1.1 pF, zero near 0.55 GHz

* stage 3, load pole lowered at 1.25 Gb/s
xt3p s3p iref vss vss sg13_lv_nmos w=200u l=0.5u ng=40 $ 500 uA
xt3n s3n iref vss vss sg13_lv_nmos w=200u l=0.5u ng=40
xm3p outn o2p s3p vss sg13_lv_nmos w=30u l=0.13u ng=6
xm3n outp o2n s3n vss sg13_lv_nmos w=30u l=0.13u ng=6
xrl3p vdd outp vss rppd w=2u l=3u $ 420 ohm, drives the la input
xrl3n vdd outn vss rppd w=2u l=3u
xrs3 s3p s3n vss rppd w=2u l=4.2u $ 580 ohm, 1 + gm*r/2 near 2.6
xcs3 s3p s3n cap_cmim w=17.5u l=17.5u $ 460 fF, zero near 0.6 GHz
xcl3p outp y3p cap_cmim w=10u l=10u $ 150 fF, load pole near 1.7 GHz at 1.25 Gb/s; 230 fF left the rise under 5 dB/dec at ss_cold and ff_cold
xsw3p y3p rate vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ source at vdd, under 200 ohm at ss_hot
xcl3n outn y3n cap_cmim w=10u l=10u
xsw3n y3n rate vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xk3p y3p rateb outp vdd sg13_lv_pmos w=1u l=0.13u
xk3n y3n rateb outn vdd sg13_lv_pmos w=1u l=0.13u
.ends
