* rajamp supply rejection by path, follower at 0.9 V

.include ../analog/rajamp.spice

.include rajamp_split.spice

* supplies
* vdda_whole feeds the whole macro. The split macro's three parts each have their own source,
* and vtail holds stage 1's tail gate at its bias level below stage 1's supply.
vdda_whole vdda_whole 0 dc {vdd} ac 1
vdda vdda 0 dc {vdd} ac 0
vstage1 vdda_stage1 0 dc {vdd} ac 0
vtail vbp_stage1 vdda_stage1 dc -0.6 ac 0
vccd vccd 0 {vccd}

* shared sources
vin in_src 0 0.9
vvcm vcm_src 0 0.9
vpd pd_src 0 0
vclk clk_src 0 0
vcal cal_src 0 0
vt5 t5_src 0 {vccd}
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
.param lp=0
vlp lp_src 0 {lp * vccd}

* whole macro, inputs and controls through 1 kOhm as in the psrr bench
rin_w in_src inp_w 1k
rvcm_w vcm_src vcm_w 1k
rpd_w pd_src pd_w 1k
rclk_w clk_src clk_w 1k
rcal_w cal_src cal_w 1k
rt5_w t5_src trim5_w 1k
rt4_w t4_src trim4_w 1k
rt3_w t3_src trim3_w 1k
rt2_w t2_src trim2_w 1k
rt1_w t1_src trim1_w 1k
rt0_w t0_src trim0_w 1k
rlp_w lp_src lp_on_w 1k
xwhole vdda_whole 0 vccd inp_w inn_w out_w vcm_w pd_w clk_w cal_w trim0_w trim1_w trim2_w trim3_w trim4_w trim5_w cmp_n_w lp_on_w rajamp
rfb_w out_w inn_w 1
cload_w out_w 0 5p

* split macro, the same
rin_s in_src inp_s 1k
rvcm_s vcm_src vcm_s 1k
rpd_s pd_src pd_s 1k
rclk_s clk_src clk_s 1k
rcal_s cal_src cal_s 1k
rt5_s t5_src trim5_s 1k
rt4_s t4_src trim4_s 1k
rt3_s t3_src trim3_s 1k
rt2_s t2_src trim2_s 1k
rt1_s t1_src trim1_s 1k
rt0_s t0_src trim0_s 1k
rlp_s lp_src lp_on_s 1k
xsplit vdda 0 vccd inp_s inn_s out_s vcm_s pd_s clk_s cal_s trim0_s trim1_s trim2_s trim3_s trim4_s trim5_s cmp_n_s lp_on_s vdda_stage1 vbp_stage1 vbp_s a_s rajamp_split
rfb_s out_s inn_s 1
cload_s out_s 0 5p

.control
set num_threads=1

* set the tail gate to the bias level
op
let bias_gate_v = v(vbp_s) - v(vdda)
alter vtail dc = $&bias_gate_v
op
let tail_gate_error_mv = 1000 * (v(vbp_stage1) - v(vbp_s))
let split_error_mv = 1000 * (v(out_s) - v(out_w))
print tail_gate_error_mv split_error_mv

* whole macro, and the ripple of vbp against vdda
ac lin 1 1k 1k
let ripple = v(xwhole.vbp) - v(vdda_whole)
let ripple_magnitude = mag(ripple)
let ripple_phase = 180 / pi * ph(ripple)
wrdata psrr_whole.txt v(out_w) ripple

* tail gate alone, with the ripple of vbp against vdda
alter vdda_whole acmag = 0
alter vtail acmag = $&ripple_magnitude
alter vtail acphase = $&ripple_phase
ac lin 1 1k 1k
wrdata psrr_tail.txt v(out_s)

* stage 1's supply, the tail gate riding on it
alter vtail acmag = 0
alter vstage1 acmag = 1
ac lin 1 1k 1k
wrdata psrr_tail_gds.txt v(out_s)

* everything else on vdda
alter vstage1 acmag = 0
alter vdda acmag = 1
ac lin 1 1k 1k
wrdata psrr_output.txt v(out_s)
.endc

.end
