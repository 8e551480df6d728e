name ss_n40C_1v40
process ss
vdd 1.40
temp -40
