* clean run that quits with code 3
v1 a 0 1
r1 a 0 1k
.control
op
quit 3
.endc
.end
