* top of a small core

.subckt branch vdd vss a b
xfirst vdd vss a mid leaf
xsecond vdd vss mid b leaf
.ends branch

.subckt core vdd vss in out
+ spare
xbranch vdd vss in mid branch
xlast vdd vss mid out other
.ends core
