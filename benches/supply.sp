* rajamp supply current, active and in power-down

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

* power-down from 6 us
vpd pd_src 0 pwl(0 0 6u 0 6.001u {vccd})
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

* held register on vccd
* Kit flops and buffers stand in for the synthesised register, which d_cosim models without leakage.
* 21 flops is the register count of rajamp_cal; they hold their state with the clock stopped.
vclk_hold clk_hold 0 0
vd_hold d_hold 0 0
vreset_hold reset_hold vccd 0
xflop0 clk_hold d_hold reset_hold 0 0 vccd vccd q0 sky130_fd_sc_hd__dfrtp_1
xflop1 clk_hold d_hold reset_hold 0 0 vccd vccd q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clk_hold d_hold reset_hold 0 0 vccd vccd q2 sky130_fd_sc_hd__dfrtp_1
xflop3 clk_hold d_hold reset_hold 0 0 vccd vccd q3 sky130_fd_sc_hd__dfrtp_1
xflop4 clk_hold d_hold reset_hold 0 0 vccd vccd q4 sky130_fd_sc_hd__dfrtp_1
xflop5 clk_hold d_hold reset_hold 0 0 vccd vccd q5 sky130_fd_sc_hd__dfrtp_1
xflop6 clk_hold d_hold reset_hold 0 0 vccd vccd q6 sky130_fd_sc_hd__dfrtp_1
xflop7 clk_hold d_hold reset_hold 0 0 vccd vccd q7 sky130_fd_sc_hd__dfrtp_1
xflop8 clk_hold d_hold reset_hold 0 0 vccd vccd q8 sky130_fd_sc_hd__dfrtp_1
xflop9 clk_hold d_hold reset_hold 0 0 vccd vccd q9 sky130_fd_sc_hd__dfrtp_1
xflop10 clk_hold d_hold reset_hold 0 0 vccd vccd q10 sky130_fd_sc_hd__dfrtp_1
xflop11 clk_hold d_hold reset_hold 0 0 vccd vccd q11 sky130_fd_sc_hd__dfrtp_1
xflop12 clk_hold d_hold reset_hold 0 0 vccd vccd q12 sky130_fd_sc_hd__dfrtp_1
xflop13 clk_hold d_hold reset_hold 0 0 vccd vccd q13 sky130_fd_sc_hd__dfrtp_1
xflop14 clk_hold d_hold reset_hold 0 0 vccd vccd q14 sky130_fd_sc_hd__dfrtp_1
xflop15 clk_hold d_hold reset_hold 0 0 vccd vccd q15 sky130_fd_sc_hd__dfrtp_1
xflop16 clk_hold d_hold reset_hold 0 0 vccd vccd q16 sky130_fd_sc_hd__dfrtp_1
xflop17 clk_hold d_hold reset_hold 0 0 vccd vccd q17 sky130_fd_sc_hd__dfrtp_1
xflop18 clk_hold d_hold reset_hold 0 0 vccd vccd q18 sky130_fd_sc_hd__dfrtp_1
xflop19 clk_hold d_hold reset_hold 0 0 vccd vccd q19 sky130_fd_sc_hd__dfrtp_1
xflop20 clk_hold d_hold reset_hold 0 0 vccd vccd q20 sky130_fd_sc_hd__dfrtp_1
xbuf0 q0 0 0 vccd vccd z0 sky130_fd_sc_hd__buf_2
cz0 z0 0 5f
xbuf1 q1 0 0 vccd vccd z1 sky130_fd_sc_hd__buf_2
cz1 z1 0 5f
xbuf2 q2 0 0 vccd vccd z2 sky130_fd_sc_hd__buf_2
cz2 z2 0 5f
xbuf3 q3 0 0 vccd vccd z3 sky130_fd_sc_hd__buf_2
cz3 z3 0 5f
xbuf4 q4 0 0 vccd vccd z4 sky130_fd_sc_hd__buf_2
cz4 z4 0 5f
xbuf5 q5 0 0 vccd vccd z5 sky130_fd_sc_hd__buf_2
cz5 z5 0 5f
xbuf6 q6 0 0 vccd vccd z6 sky130_fd_sc_hd__buf_2
cz6 z6 0 5f
xbuf7 q7 0 0 vccd vccd z7 sky130_fd_sc_hd__buf_2
cz7 z7 0 5f

.control
save v(out) i(vdda) i(vccd)
* The step may grow to 50 ns: against 5 ns it moved the power-down current at slow_cold and 70 C
* by 0.1% and the held register's leakage by 6%, in two thirds of the time.
tran 5n 20u 0 50n
meas tran idd avg i(vdda) from=5u to=6u
meas tran ipd avg i(vdda) from=16u to=20u
meas tran ireg avg i(vccd) from=16u to=20u
let idd_ua = -1e6 * idd
let ipd_na = -1e9 * ipd
let ireg_na = -1e9 * ireg
print idd_ua ipd_na ireg_na
.endc

.end
