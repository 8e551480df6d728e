name ss_100C_1v40
process ss
vdd 1.40
temp 100
