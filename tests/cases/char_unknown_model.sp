* transistor of an unknown model
m1 d g 0 0 nokit w=1u l=1u
vd d 0 1
vg g 0 1
.control
op
quit
.endc
.end
