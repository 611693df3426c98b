* rajamp follower at 0.9 V through a change into the low-power mode and back

.include ../analog/rajamp.spice

.options reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* static controls, active with code 32
vpd pd_src 0 0
rpd pd_src pd 1k
vclk clk_src 0 0
rclk clk_src clk 1k
vcal cal_src 0 0
rcal cal_src cal 1k
vt5 t5_src 0 {vccd}
rt5 t5_src trim5 1k
vt4 t4_src 0 0
rt4 t4_src trim4 1k
vt3 t3_src 0 0
rt3 t3_src trim3 1k
vt2 t2_src 0 0
rt2 t2_src trim2 1k
vt1 t1_src 0 0
rt1 t1_src trim1 1k
vt0 t0_src 0 0
rt0 t0_src trim0 1k

* low-power request, into the mode at 1 us (entering = 1) or out of it
.param entering=1
vlp lp_src 0 pwl(0 {vccd * (1 - entering)} 1u {vccd * (1 - entering)} 1.002u {vccd * entering})
rlp lp_src lp_on 1k

* follower
xdut vdda 0 vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on rajamp
rfb out inn 1
cload out 0 5p

.control
set num_threads=1
save v(out) v(inp)

* into the low-power mode, then out of it
tran 2n 6u 0 2n
wrdata modes_enter.txt v(out)
meas tran shift_enter find v(out) at=0.99u
meas tran settled_enter avg v(out) from=5.5u to=6u
let offset_change = 1000 * (settled_enter - shift_enter)
set offset_change = "$&offset_change"
alterparam entering=0
reset
tran 2n 6u 0 2n
wrdata modes_leave.txt v(out)
let offset_change_mv = $offset_change
print offset_change_mv
.endc

.end
