name tt_100C_1v80
process tt
vdd 1.80
temp 100
