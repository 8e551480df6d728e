* an operating point that fails every DC method, then one that converges
i1 0 n dc 1e-3
b1 n 0 i=1e-3*v(n)*v(n)*v(n)*v(n)*v(n)*v(n)*v(n)*v(n)*v(n)
i2 0 m dc 1e-3
* node m has no conductance to ground until g2 is altered, so the first
* operating point has no solution
g2 m 0 m 0 0
.control
set num_threads=1
* a final time of 0 turns off the transient op fallback
optran 1 1 1 0 0 0
op
print v(n) v(m)
alter g2 gain=1e-3
op
print v(n) v(m)
.endc
.end
