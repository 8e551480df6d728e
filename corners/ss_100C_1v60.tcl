name ss_100C_1v60
process ss
vdd 1.60
temp 100
