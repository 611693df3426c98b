* rajamp wake from power-down with a trimmed code, follower step 0.4 V to 0.9 V

.include ../analog/rajamp.spice

.options reltol=1e-4

* supplies, ramped in 0.5 us
vdda vdda 0 pwl(0 0 0.5u {vdd})
vccd vccd 0 pwl(0 0 0.5u {vccd})

* input steps to 0.9 V as power-down is released
vin in_src 0 pwl(0 0.4 15u 0.4 15.001u 0.9)
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* power-down from 5 us to 15 us
vpd pd_src 0 pwl(0 0 5u 0 5.001u {vccd} 15u {vccd} 15.001u 0)
rpd pd_src pd 1k

* static controls, code 16 then 48
vclk clk_src 0 0
rclk clk_src clk 1k
vcal cal_src 0 0
rcal cal_src cal 1k
.param code=16
vt5 t5_src 0 {vccd * (floor(code / 32) - 2 * floor(code / 64))}
rt5 t5_src trim5 1k
vt4 t4_src 0 {vccd * (floor(code / 16) - 2 * floor(code / 32))}
rt4 t4_src trim4 1k
vt3 t3_src 0 {vccd * (floor(code / 8) - 2 * floor(code / 16))}
rt3 t3_src trim3 1k
vt2 t2_src 0 {vccd * (floor(code / 4) - 2 * floor(code / 8))}
rt2 t2_src trim2 1k
vt1 t1_src 0 {vccd * (floor(code / 2) - 2 * floor(code / 4))}
rt1 t1_src trim1 1k
vt0 t0_src 0 {vccd * (floor(code / 1) - 2 * floor(code / 2))}
rt0 t0_src trim0 1k

* follower
xdut vdda 0 vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n rajamp
rfb out inn 1
cload out 0 5p

.control
save v(out) v(inp)

* code 16
tran 2n 19u 0 2n
wrdata wake16.txt v(out)

* code 48
alterparam code=48
reset
tran 2n 19u 0 2n
wrdata wake48.txt v(out)
.endc

.end
