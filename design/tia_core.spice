.subckt tia_core vdd vss rate rateb in out rin rout vcan vbs vbl

* main stage
xm1a out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ narrow for low cgd across rf
xm1b out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1c out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1d out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1e out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1f out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmbla out vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ wide for vdsat at ss_hot
xmblb out vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmblc out vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmbld out vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmble out vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmblf out vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmblg out vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmblh out vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8

* main load and feedback
* each segment's heads add 4.5 ohm um / w, so the segments are shorter than an even split
xrd1 vdd rd_a vss rsil w=1u l=27.765u $ 800 ohm for a gain of 6 at ss_cold
xrd2 rd_a rd_b vss rsil w=1u l=27.765u
xrd3 rd_b rd_c vss rsil w=1u l=27.765u
xrd4 rd_c out vss rsil w=1u l=27.765u
xrf1 out rf_a vss rsil w=0.5u l=28.385u $ fixed branch, 2.4k
xrf2 rf_a rf_b vss rsil w=0.5u l=28.385u
xrf3 rf_b rf_c vss rsil w=0.5u l=28.385u
xrf4 rf_c rf_d vss rsil w=0.5u l=28.385u
xrf5 rf_d rf_e vss rsil w=0.5u l=28.385u
xrf6 rf_e in vss rsil w=0.5u l=28.385u
xrfs1 in rfs_a vss rsil w=0.5u l=23.5u $ with the switch, equals the fixed branch at ss_cold
xrfs2 rfs_a rfs_b vss rsil w=0.5u l=23.5u
xrfs3 rfs_b rfs_c vss rsil w=0.5u l=23.5u
xrfs4 rfs_c rfs_d vss rsil w=0.5u l=23.5u
xrfs5 rfs_d rfs_e vss rsil w=0.5u l=23.5u
xrfs6 rfs_e fs vss rsil w=0.5u l=23.5u
xtgn fs rate out vss sg13_lv_nmos w=8u l=0.13u ng=2 $ rate switch at the output end, off the input node
xtgp fs rateb out vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ 357 ohm at ss_cold, where only the pmos conducts

* cancellation sink
xms in vcan vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 220 ua at ss_hot with its gate at vdd - 0.3 v

* replica stage, an exact half-scale copy: half the units, loads of two main units in series
xm1ra rout rin vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1rb rout rin vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1rc rout rin vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmblra rout vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmblrb rout vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmblrc rout vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmblrd rout vbl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xrdr1 vdd rdr_a vss rsil w=1u l=27.765u
xrdr2 rdr_a rdr_b vss rsil w=1u l=27.765u
xrdr3 rdr_b rdr_c vss rsil w=1u l=27.765u
xrdr4 rdr_c rd1 vss rsil w=1u l=27.765u
xrdr5 rd1 rdr_d vss rsil w=1u l=27.765u
xrdr6 rdr_d rdr_e vss rsil w=1u l=27.765u
xrdr7 rdr_e rdr_f vss rsil w=1u l=27.765u
xrdr8 rdr_f rout vss rsil w=1u l=27.765u
xrfr1 rout rfr_a vss rsil w=0.5u l=28.385u
xrfr2 rfr_a rfr_b vss rsil w=0.5u l=28.385u
xrfr3 rfr_b rfr_c vss rsil w=0.5u l=28.385u
xrfr4 rfr_c rfr_d vss rsil w=0.5u l=28.385u
xrfr5 rfr_d rfr_e vss rsil w=0.5u l=28.385u
xrfr6 rfr_e rf1 vss rsil w=0.5u l=28.385u
xrfr7 rf1 rfr_f vss rsil w=0.5u l=28.385u
xrfr8 rfr_f rfr_g vss rsil w=0.5u l=28.385u
xrfr9 rfr_g rfr_h vss rsil w=0.5u l=28.385u
xrfr10 rfr_h rfr_i vss rsil w=0.5u l=28.385u
xrfr11 rfr_i rfr_j vss rsil w=0.5u l=28.385u
xrfr12 rfr_j rin vss rsil w=0.5u l=28.385u
xrfsr1 rin rfsr_a vss rsil w=0.5u l=23.5u
xrfsr2 rfsr_a rfsr_b vss rsil w=0.5u l=23.5u
xrfsr3 rfsr_b rfsr_c vss rsil w=0.5u l=23.5u
xrfsr4 rfsr_c rfsr_d vss rsil w=0.5u l=23.5u
xrfsr5 rfsr_d rfsr_e vss rsil w=0.5u l=23.5u
xrfsr6 rfsr_e rf2 vss rsil w=0.5u l=23.5u
xrfsr7 rf2 rfsr_f vss rsil w=0.5u l=23.5u
xrfsr8 rfsr_f rfsr_g vss rsil w=0.5u l=23.5u
xrfsr9 rfsr_g rfsr_h vss rsil w=0.5u l=23.5u
xrfsr10 rfsr_h rfsr_i vss rsil w=0.5u l=23.5u
xrfsr11 rfsr_i rfsr_j vss rsil w=0.5u l=23.5u
xrfsr12 rfsr_j fsr vss rsil w=0.5u l=23.5u
xtgnr fsr rate rout vss sg13_lv_nmos w=4u l=0.13u ng=1
xtgpr fsr rateb rout vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmbs rin vbs vss vss sg13_lv_nmos w=4.4u l=1u ng=2 $ 7.2 to 11.8 uA over the corners (14 to 24 uA main-equivalent), keeps the bleed in saturation at ss_hot

* dummies at the array ends
xdma vss vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ input array
xdmb vss vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xdba vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ bleed rows
xdbb vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xdbc vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xdbd vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xdr1 vss vss vss rsil w=1u l=27.765u $ resistor array
xdr2 vss vss vss rsil w=0.5u l=23.5u

.ends tia_core
