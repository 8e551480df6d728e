name ss_n40C_1v28
process ss
vdd 1.28
temp -40
