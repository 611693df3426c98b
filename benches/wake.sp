* rajamp wake from a settled power-down with a trimmed code, follower step 0.4 V to 0.9 V

.include ../analog/rajamp.spice

.options reltol=1e-4

* supplies up from the start
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input steps to 0.9 V as power-down is released
vin in_src 0 pwl(0 0.4 2u 0.4 2.001u 0.9)
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* power-down from time zero, released at 2 us
* The run starts from the operating point with pd high, which is the power-down state after
* any length of time. Leakage-set nodes such as vddsw and the Cc node take tens of
* microseconds to get there from a short power-down.
vpd pd_src 0 pwl(0 {vccd} 2u {vccd} 2.001u 0)
rpd pd_src pd 1k

* full power unless a row sets lp
.param lp=0
vlp lp_src 0 {lp * vccd}
rlp lp_src lp_on 1k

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
xdut vdda 0 vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on rajamp
rfb out inn 1
cload out 0 5p

.control
set num_threads=1
save v(out) v(inp) v(xdut.vddsw) v(xdut.o1) v(xdut.vbp) v(xdut.vbn_trim) v(xdut.vg6r) v(xdut.vrz) v(xdut.xstage2.z)
let pd_drift_mv = 0

* code 16, then 48
foreach code 16 48
  alterparam code=$code
  reset
  tran 2n 8u 0 2n
  wrdata wake{$code}.txt v(out)

  * check that power-down had settled
  foreach node out xdut.vddsw xdut.o1 xdut.vbp xdut.vbn_trim xdut.vg6r xdut.vrz xdut.xstage2.z
    meas tran early find v($node) at=0.1u
    meas tran late find v($node) at=1.9u
    let drift = 1000 * abs(late - early)
    if drift > pd_drift_mv
      let pd_drift_mv = drift
    end
  end
  meas tran vddsw_pd_{$code} find v(xdut.vddsw) at=1.9u
end
print pd_drift_mv
.endc

.end
