* a chain of 6000 level 1 inverters
.model nm nmos level=1 vto=0.7 kp=110u lambda=0.005
.model pm pmos level=1 vto=-0.7 kp=50u lambda=0.005
.subckt inverter in out vdd
mp out in vdd vdd pm w=1u l=1u
mn out in 0 0 nm w=1u l=1u
.ends
.subckt chain10 in out vdd
x1 in n1 vdd inverter
x2 n1 n2 vdd inverter
x3 n2 n3 vdd inverter
x4 n3 n4 vdd inverter
x5 n4 n5 vdd inverter
x6 n5 n6 vdd inverter
x7 n6 n7 vdd inverter
x8 n7 n8 vdd inverter
x9 n8 n9 vdd inverter
x10 n9 out vdd inverter
.ends
.subckt chain100 in out vdd
x1 in n1 vdd chain10
x2 n1 n2 vdd chain10
x3 n2 n3 vdd chain10
x4 n3 n4 vdd chain10
x5 n4 n5 vdd chain10
x6 n5 n6 vdd chain10
x7 n6 n7 vdd chain10
x8 n7 n8 vdd chain10
x9 n8 n9 vdd chain10
x10 n9 out vdd chain10
.ends
.subckt chain1000 in out vdd
x1 in n1 vdd chain100
x2 n1 n2 vdd chain100
x3 n2 n3 vdd chain100
x4 n3 n4 vdd chain100
x5 n4 n5 vdd chain100
x6 n5 n6 vdd chain100
x7 n6 n7 vdd chain100
x8 n7 n8 vdd chain100
x9 n8 n9 vdd chain100
x10 n9 out vdd chain100
.ends
vdd vdd 0 2.5
vin in 0 2.5
x1 in n1 vdd chain1000
x2 n1 n2 vdd chain1000
x3 n2 n3 vdd chain1000
x4 n3 n4 vdd chain1000
x5 n4 n5 vdd chain1000
x6 n5 out vdd chain1000
.control
set num_threads=1
op
print v(in) v(out)
.endc
.end
