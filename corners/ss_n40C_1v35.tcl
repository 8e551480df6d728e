name ss_n40C_1v35
process ss
vdd 1.35
temp -40
