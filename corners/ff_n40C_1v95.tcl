name ff_n40C_1v95
process ff
vdd 1.95
temp -40
