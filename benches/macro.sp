* rajamp macro: power-up, calibration, then a follower step from 0.4 V to 0.9 V

.include ../analog/rajamp.spice
.include cal_logic.spice

* Gear integration, because with the trapezoidal rule the kit latch that holds each decision
* flips as its gate falls, with its input still. At the default tolerance the offset bench gave
* the offsets of a reltol of 1e-4 within 1 nV (tt, sample 1), in about a third of the time.
.options method=gear

* supplies, ramped in 0.5 us
vdda vdda 0 pwl(0 0 0.5u {vdd})
vccd vccd 0 pwl(0 0 0.5u {vccd})

* 1 MHz clock, rising at 0.5 us and every 1 us after
vclk clk_src 0 pulse(0 {vccd} 0.5u 2n 2n 0.498u 1u)
rclk clk_src clk 1k

* reset released at 1 us
vrst rst_src 0 pwl(0 0 1u 0 1.002u {vccd})
rrst rst_src rst_n 1k

vpd pd_src 0 0
rpd pd_src pd 1k
* low-power request high from power-on to 10 us
* The logic must hold full power through the search, and the follower step runs at full power.
vlp lp_src 0 pwl(0 0 0.5u {vccd} 10u {vccd} 10.002u 0)
rlp lp_src lp 1k

* input and reference through 1 kOhm
vin in_src 0 pwl(0 0.4 12u 0.4 12.001u 0.9)
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* macro and its logic
xlogic vccd 0 clk rst_n pd cmp_n lp cal trim0 trim1 trim2 trim3 trim4 trim5 done lp_on rajamp_logic
xdut vdda 0 vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on rajamp
rfb out inn 1
cload out 0 5p

.control
save v(out) v(inp) v(done) v(cal) v(rst_n) v(cmp_n) v(vccd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xdut.o1)
tran 5n 16u 0 5n
wrdata macro.txt v(out) v(inp) v(cal) v(done) v(rst_n) v(vccd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* calibration done
meas tran vccd_end find v(vccd) at=15u
let half = vccd_end / 2
set half = "$&half"
meas tran done_at when v(done)=$half rise=1
let cal_done_us = 1e6 * done_at

* final code
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(trim$bit) at=15u
  if level > half
    let code = code + weight
  end
  let weight = 2 * weight
end

* settled follower error at 0.4 V, before the step
let difference = v(out) - v(inp)
meas tran error_low avg difference from=11u to=12u
let error_low_mv = 1000 * abs(error_low)

* settled follower error at 0.9 V
meas tran error avg difference from=15u to=16u
let error_mv = 1000 * abs(error)
print cal_done_us code error_low_mv error_mv
.endc

.end
