* rajamp entry into power-down with the follower active

.include ../analog/rajamp.spice

.options reltol=1e-4

* supplies up from the start
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input held at 0.9 V, then at 0.4 V
.param level=0.9
vin in_src 0 {level}
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* power-down from 1 us
vpd pd_src 0 pwl(0 0 1u 0 1.001u {vccd})
rpd pd_src pd 1k

* full power unless a row sets lp
.param lp=0
vlp lp_src 0 {lp * vccd}
rlp lp_src lp_on 1k

* static controls, code 32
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

* follower
xdut vdda 0 vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on rajamp
rfb out inn 1
cload out 0 5p

.control
set num_threads=1
save v(vdda) v(out) v(xdut.vddsw) v(xdut.g7)
let vddsw_peak_mv = -1000

* follower at 0.9 V, then at 0.4 V
foreach level 0.9 0.4
  alterparam level=$level
  reset
  tran 1n 4u 0 1n
  meas tran active_out find v(out) at=0.95u
  meas tran peak max v(xdut.vddsw) from=1u to=4u
  meas tran supply find v(vdda) at=4u
  let rise_mv = 1000 * (peak - supply)
  if rise_mv > vddsw_peak_mv
    let vddsw_peak_mv = rise_mv
  end
  print active_out rise_mv
end
print vddsw_peak_mv
.endc

.end
