* rajamp offset of the follower at 0.9 V, before trim, after calibration and in the low-power mode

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

* reset held to 4 us, so the follower settles at code 32 first
vrst rst_src 0 pwl(0 0 4u 0 4.002u {vccd})
rrst rst_src rst_n 1k

vpd pd_src 0 0
rpd pd_src pd 1k
* low-power request after the full-power offset, at 14 us
vlp lp_src 0 pwl(0 0 14u 0 14.002u {vccd})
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
save v(out) v(inp) v(done) v(vccd)
tran 5n 18u 0 5n

* offset at code 32
let difference = v(out) - v(inp)
meas tran raw avg difference from=3u to=4u
let offset_raw_mv = 1000 * abs(raw)

* calibration done
meas tran vccd_end find v(vccd) at=13u
let half = vccd_end / 2
set half = "$&half"
meas tran done_at when v(done)=$half rise=1

* offset after calibration
meas tran trimmed avg difference from=13u to=14u
let offset_mv = 1000 * abs(trimmed)
let signed_offset_mv = 1000 * trimmed

* offset in the low-power mode with the same code
meas tran trimmed_lp avg difference from=17u to=18u
let offset_lp_mv = 1000 * abs(trimmed_lp)
let signed_offset_lp_mv = 1000 * trimmed_lp
print offset_raw_mv offset_mv signed_offset_mv offset_lp_mv signed_offset_lp_mv
.endc

.end
