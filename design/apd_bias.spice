* placeholder with the cell's ports, sinking nothing, until the cell is designed
.subckt apd_bias vdd vss apd trim0 trim1 trim2 trim3 trim4 vcan apdctl
xmo apdctl vss vss vss sg13_lv_nmos w=1u l=1u
.ends
