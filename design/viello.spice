* wire loads at 0.1 fF/um, lengths from the floorplan estimate beside each

.subckt viello vdd vss pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn
xchain vdd vss pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain
.ends

* the cancellation node in two parts, ota side and sink side, so that a testbench can break the loop
.subckt viello_chain vdd vss pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan_ota vcan
xbias vdd vss iref_tia iref_ctle iref_ota iref_la bias
xpath vdd vss pd pdr rate apd outp outn vcan_ota vcan la_vg3 la_vg3 iref_tia iref_ctle iref_ota iref_la viello_path
xapd vdd vss apd trim0 trim1 trim2 trim3 trim4 vcan apdctl apd_bias
cw_apdctl apdctl vss 20f $ 200 um to the pad
cw_apd apd vss 30f $ 300 um from the pad
.ends

* every block but the bias, with both loops in two parts, so that a testbench can load the bias with the blocks
* that it feeds and break either loop
.subckt viello_path vdd vss pd pdr rate apd outp outn vcan_ota vcan la_vg3 la_vgr iref_tia iref_ctle iref_ota iref_la

xtia vdd vss rate apd pd pdr tia_out tia_ref vcan iref_tia tia
xctle vdd vss rate tia_ref tia_out ctle_outp ctle_outn iref_ctle ctle
xla vdd vss ctle_outp ctle_outn outp outn iref_la la_vg3 la_vgr la
xloop vdd vss outp outn vcan_ota iref_ota offset_loop

cw_pd pd vss 3f $ 30 um from tia_core's left edge to the photodiode pad, beside vss tracks
cw_pdr pdr vss 2f $ 20 um to the dummy diode beside it
cw_tia_out tia_out vss 6f $ 60 um
cw_tia_ref tia_ref vss 6f $ 60 um
cw_ctle_outp ctle_outp vss 4f $ 40 um
cw_ctle_outn ctle_outn vss 4f $ 40 um
cw_outp outp vss 15f $ 150 um to the sampler and the sense divider
cw_outn outn vss 15f $ 150 um
cw_vcan vcan vss 15f $ 150 um from the offset loop
cw_iref_tia iref_tia vss 20f $ 200 um bias lines
cw_iref_ctle iref_ctle vss 20f
cw_iref_ota iref_ota vss 20f
cw_iref_la iref_la vss 20f
cw_rate rate vss 30f $ 300 um from the pad

.ends
