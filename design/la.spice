* the swing-replica loop in two parts, amplifier side vg3 and replica side vgr, joined by the user, so that a testbench can break it
.subckt la vdd vss inp inn outp outn iref vg3 vgr

* reference
xmref iref iref vss vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 2.5 uA/um, low vdsat for the tails

* stage 1
xt1 t1 iref vss vss sg13_lv_nmos w=340u l=0.5u ng=68 $ 850 uA, more current into smaller loads for bandwidth
xm1p o1n inp t1 vss sg13_lv_nmos w=30u l=0.13u ng=6 $ 14 uA/um
xm1n o1p inn t1 vss sg13_lv_nmos w=30u l=0.13u ng=6
xrl1p vdd o1p vss rppd w=1u l=2.1u $ 610 ohm, 0.52 V swing
xrl1n vdd o1n vss rppd w=1u l=2.1u

* stage 2
xt2 t2 iref vss vss sg13_lv_nmos w=240u l=0.5u ng=48 $ 600 uA
xm2p o2n o1p t2 vss sg13_lv_nmos w=20u l=0.13u ng=6 $ 15 uA/um
xm2n o2p o1n t2 vss sg13_lv_nmos w=20u l=0.13u ng=6
xrl2p vdd o2p vss rppd w=1u l=3u $ 840 ohm, 0.50 V swing
xrl2n vdd o2n vss rppd w=1u l=3u

* stage 3, tail set by the swing replica
xt3 t3 vg3 vss vss sg13_lv_nmos w=152u l=0.5u ng=16 $ 8 times the replica
xm3p outn o2p t3 vss sg13_lv_nmos w=12u l=0.13u ng=4 $ small input load on stage 2
xm3n outp o2n t3 vss sg13_lv_nmos w=12u l=0.13u ng=4
xrl3p vdd outp vss rppd w=4u l=11.2u $ 740 ohm unit of the replica
xrl3n vdd outn vss rppd w=4u l=11.2u

* swing replica, i*r held at 0.24 vdd
xmr pr vgr vss vss sg13_lv_nmos w=19u l=0.5u ng=2
xpr1 pr pr vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xpr2 yr pr vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xrr1 yr r1 vss rppd w=2u l=11.2u $ four units in series are 8 times the load
xrr2 r1 r2 vss rppd w=2u l=11.2u
xrr3 r2 r3 vss rppd w=2u l=11.2u
xrr4 r3 vss vss rppd w=2u l=11.2u
xrda vdd tap vss rppd w=1u l=159u $ divider 54 k, 0.24 vdd at the tap
xrdb tap vss vss rppd w=1u l=50u

* replica amplifier
xnb1 pb iref vss vss sg13_lv_nmos w=4u l=0.5u $ 10 uA, low gm keeps the loop slow
xpb pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xto tota pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 10 uA tail
xoa da tap tota vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ pmos pair for inputs near 0.3 V
xob vg3 yr tota vdd sg13_lv_pmos w=8u l=0.5u ng=2
xna da da vss vss sg13_lv_nmos w=2u l=1u
xnb vg3 da vss vss sg13_lv_nmos w=2u l=1u
xcc vg3 vss cap_cmim w=36.5u l=36.5u $ 2 pF, dominant pole, unity gain near 30 MHz
.ends
