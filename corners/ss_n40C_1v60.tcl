name ss_n40C_1v60
process ss
vdd 1.60
temp -40
