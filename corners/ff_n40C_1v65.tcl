name ff_n40C_1v65
process ff
vdd 1.65
temp -40
