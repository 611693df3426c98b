* rajamp power-down in the middle of the calibration search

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

* power-down after the first decision (bit 5 at 3.5 us), for 10 us
vpd pd_src 0 pwl(0 0 4.3u 0 4.302u {vccd} 14.3u {vccd} 14.302u 0)
rpd pd_src pd 1k
vlp lp_src 0 0
rlp lp_src lp 1k

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* macro and its logic
xlogic vccd 0 clk rst_n pd cmp_n lp cal trim0 trim1 trim2 trim3 trim4 trim5 done lp_on rajamp_logic
xdut vdda 0 vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on rajamp
rfb out inn 1
cload out 0 5p

.control
save v(out) v(inp) v(done) v(cal) v(vccd) i(vccd)
tran 5n 26u 0 5n

* cal and the vccd current while asleep
meas tran vccd_end find v(vccd) at=25u
let half = vccd_end / 2
set half = "$&half"
meas tran cal_sleep max v(cal) from=4.4u to=14.3u
meas tran sleep_current avg i(vccd) from=8u to=14u
let cal_sleep_v = cal_sleep
let ivccd_sleep_na = -1e9 * sleep_current

* restarted search
meas tran done_at when v(done)=$half rise=1
let done_us = 1e6 * done_at

* offset after the restarted search
let difference = v(out) - v(inp)
meas tran trimmed avg difference from=25u to=26u
let offset_mv = 1000 * abs(trimmed)
print cal_sleep_v ivccd_sleep_na done_us offset_mv
.endc

.end
