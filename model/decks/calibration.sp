* Gear integration, because with the trapezoidal rule the kit latch that holds each decision
* flips as its gate falls, with its input still. At the default tolerance one sample at fast_hot,
* whose last decision lies within a few uV of its trip, ends a code away from the model's (0.55 mV
* against the 0.6 mV row), where a reltol of 1e-4 gave the same code.
.options method=gear

* supplies, ramped in 0.5 us
vdda vdda 0 pwl(0 0 0.5u {vdd})
vccd vccd 0 pwl(0 0 0.5u {vccd})

* 1 MHz clock, rising at 0.5 us and every 1 us after
vclk clk_src 0 pulse(0 {vccd} 0.5u 2n 2n 0.498u 1u)
rclk clk_src clk 1k

* reset held to 4 us, so the follower settles at code 32 first
vrst rst_src 0 pwl(0 0 4u 0 4.002u {vccd})
rrst rst_src rst_n 1k

vpd pd_src 0 0
vlp lp 0 0
rpd pd_src pd 1k

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* logic after the macro, so the macro's devices draw their mismatch first
{{logic}}
xlogic vccd 0 clk rst_n pd cmp_n lp cal trim0 trim1 trim2 trim3 trim4 trim5 done lp_on rajamp_logic
rfb out inn 1
cload out 0 5p

.control
set num_threads=1
save v(out) v(inp) v(done) v(vccd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 5n 14u 0 5n

* offset at code 32
let difference = v(out) - v(inp)
meas tran raw avg difference from=3u to=4u
let raw_mv = 1000 * raw

* calibration done
meas tran vccd_end find v(vccd) at=13u
let half = vccd_end / 2
set half = "$&half"
meas tran done_at when v(done)=$half rise=1
let done_us = 1e6 * done_at

* code held after the search
meas tran bit0 find v(trim0) at=13u
meas tran bit1 find v(trim1) at=13u
meas tran bit2 find v(trim2) at=13u
meas tran bit3 find v(trim3) at=13u
meas tran bit4 find v(trim4) at=13u
meas tran bit5 find v(trim5) at=13u

* offset after calibration
meas tran trimmed avg difference from=13u to=14u
let residual_mv = 1000 * trimmed
print raw_mv residual_mv done_us vccd_end bit0 bit1 bit2 bit3 bit4 bit5
.endc
