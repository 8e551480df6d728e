name ff_n40C_1v76
process ff
vdd 1.76
temp -40
