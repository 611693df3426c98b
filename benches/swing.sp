* rajamp output swing into 2 kOhm, inverting gain of -1

.include ../analog/rajamp.spice

.options reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* references through 1 kOhm, and the load's own 0.9 V
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
vref ref_src 0 0.9
rref ref_src ref 1k
vload load_ref 0 0.9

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

* inverting gain of -1 around 0.9 V with 20 kOhm res_high_po, 2 kOhm and 5 pF to 0.9 V
vinv inv_src 0 0.9
rinv inv_src inv_in 1k
xrin inv_in inv_sum vssa sky130_fd_pr__res_high_po w=1 l=70
xrfb out inv_sum vssa sky130_fd_pr__res_high_po w=1 l=70
vssa vssa 0 0
xdut vdda 0 vccd ref inv_sum out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on rajamp
rload out load_ref 2k
cload out 0 5p

.control
set num_threads=1

* settled error across the output range
* The ideal output is taken from inv_in and ref, so the 1 kOhm pin resistors drop out.
dc vinv -0.3 2.1 10m
let ideal_out = 2 * v(ref) - v(inv_in)
let error_mv = 1000 * (v(out) - ideal_out)
wrdata swing.txt ideal_out error_mv v(out)
.endc

.end
