name ss_n40C_1v76
process ss
vdd 1.76
temp -40
