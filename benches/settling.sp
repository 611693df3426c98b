* rajamp follower settling against load capacitance, 0.4 V to 0.9 V step

.include ../analog/rajamp.spice

.options reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input steps to 0.9 V at 1 us
vin in_src 0 pwl(0 0.4 1u 0.4 1.001u 0.9)
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* static controls, active with code 32
vpd pd_src 0 0
rpd pd_src pd 1k

* full power unless a row sets lp
.param lp=0
vlp lp_src 0 {lp * vccd}
rlp lp_src lp_on 1k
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

* follower, 5 pF unless the sweep sets another load
.param cload=5p
xdut vdda 0 vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on rajamp
rfb out inn 1
cload out 0 {cload}

.control
set num_threads=1
save v(out)
tran 2n 6u 0 2n
wrdata settling.txt v(out)
.endc

.end
