name ff_100C_1v95
process ff
vdd 1.95
temp 100
