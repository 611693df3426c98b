* rajamp bias start-up from the zero-current state

.include ../analog/rajamp.spice

.options reltol=1e-4 method=gear

* supplies, ramped in 0.5 us
vdda vdda 0 pwl(0 0 0.5u {vdd})
vccd vccd 0 pwl(0 0 0.5u {vccd})

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* power-down held through the ramp, released at 1 us
vpd pd_src 0 pwl(0 {vccd} 1u {vccd} 1.002u 0)
rpd pd_src pd 1k

* full power unless a row sets lp
.param lp=0
vlp lp_src 0 {lp * vccd}
rlp lp_src lp_on 1k

* static controls, code 32
.param code=32
vclk clk_src 0 0
rclk clk_src clk 1k
vcal cal_src 0 0
rcal cal_src cal 1k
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
xdut vdda 0 vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on rajamp
rfb out inn 1
cload out 0 5p

.control
save v(xdut.vbp) v(xdut.vbn) v(xdut.vrz) v(xdut.vbn_trim)
tran 2n 5u 0 2n
wrdata startup.txt v(xdut.vbp) v(xdut.vbn) v(xdut.vrz) v(xdut.vbn_trim)
.endc

.end
