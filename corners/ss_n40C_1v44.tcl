name ss_n40C_1v44
process ss
vdd 1.44
temp -40
