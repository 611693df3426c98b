* one trim unit at the reference's gate voltage
vgate gate 0 {{vgate}}
vdrain drain 0 0.6
xunit drain gate 0 0 sky130_fd_pr__{{model}} w={{w}} l={{l}} ad={{area}} as={{area}} pd={{perimeter}} ps={{perimeter}}

.control
set num_threads=1
op
let unit_a = -i(vdrain)
print unit_a
alter vgate dc = {{vgate_up}}
op
let unit_up_a = -i(vdrain)
print unit_up_a
.endc
