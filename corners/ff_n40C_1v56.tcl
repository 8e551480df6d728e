name ff_n40C_1v56
process ff
vdd 1.56
temp -40
