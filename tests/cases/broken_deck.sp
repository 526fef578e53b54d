deck with an unknown element
r1 a 0 1k
q1 a b c nomodel
v1 a 0 1
.control
op
.endc
.end
