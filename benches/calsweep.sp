* rajamp calibration with a forced input offset

.include ../analog/rajamp.spice
.include cal_logic.spice

* Gear integration, because with the trapezoidal rule the kit latch that holds each decision
* flips as its gate falls, with its input still. At the default tolerance the offset bench gave
* the offsets of a reltol of 1e-4 within 1 nV (tt, sample 1), in about a third of the time.
.options method=gear

* forced offset in mV, given by the sweep
* There is no default on purpose, so a run without --at forced_mv=... stops.
.csparam forced_mv={forced_mv}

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
save v(out) v(inp) v(done) v(vccd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* force the offset on the inn side of the pair
* The shift is added to each finger's own delvto, which already holds the kit's
* corner shift and its mismatch draw, so both are kept. A lower |Vth| on the inn
* side raises out, so a positive forced offset means out above inp. These names
* hold only under signoff sim --schematic.
let shift = forced_mv / 1000
let kit_delvto_mv = 1000 * @m.xdut.xstage1.xm1a.msky130_fd_pr__pfet_01v8_lvt[delvto]
let delvto = @m.xdut.xstage1.xm1a.msky130_fd_pr__pfet_01v8_lvt[delvto] + shift
set delvto = "$&delvto"
alter @m.xdut.xstage1.xm1a.msky130_fd_pr__pfet_01v8_lvt[delvto] = $delvto
let delvto = @m.xdut.xstage1.xm1b.msky130_fd_pr__pfet_01v8_lvt[delvto] + shift
set delvto = "$&delvto"
alter @m.xdut.xstage1.xm1b.msky130_fd_pr__pfet_01v8_lvt[delvto] = $delvto
let delvto = @m.xdut.xstage1.xm1c.msky130_fd_pr__pfet_01v8_lvt[delvto] + shift
set delvto = "$&delvto"
alter @m.xdut.xstage1.xm1c.msky130_fd_pr__pfet_01v8_lvt[delvto] = $delvto
let delvto = @m.xdut.xstage1.xm1d.msky130_fd_pr__pfet_01v8_lvt[delvto] + shift
set delvto = "$&delvto"
alter @m.xdut.xstage1.xm1d.msky130_fd_pr__pfet_01v8_lvt[delvto] = $delvto
let delvto = @m.xdut.xstage1.xm1e.msky130_fd_pr__pfet_01v8_lvt[delvto] + shift
set delvto = "$&delvto"
alter @m.xdut.xstage1.xm1e.msky130_fd_pr__pfet_01v8_lvt[delvto] = $delvto
let delvto = @m.xdut.xstage1.xm1f.msky130_fd_pr__pfet_01v8_lvt[delvto] + shift
set delvto = "$&delvto"
alter @m.xdut.xstage1.xm1f.msky130_fd_pr__pfet_01v8_lvt[delvto] = $delvto
let delvto = @m.xdut.xstage1.xm1g.msky130_fd_pr__pfet_01v8_lvt[delvto] + shift
set delvto = "$&delvto"
alter @m.xdut.xstage1.xm1g.msky130_fd_pr__pfet_01v8_lvt[delvto] = $delvto
let delvto = @m.xdut.xstage1.xm1h.msky130_fd_pr__pfet_01v8_lvt[delvto] + shift
set delvto = "$&delvto"
alter @m.xdut.xstage1.xm1h.msky130_fd_pr__pfet_01v8_lvt[delvto] = $delvto

* keep the shift applied to the first finger for the record
let delvto_mv = 1000 * @m.xdut.xstage1.xm1a.msky130_fd_pr__pfet_01v8_lvt[delvto]

tran 5n 14u 0 5n

* offset at code 32, before the search
let difference = v(out) - v(inp)
meas tran raw avg difference from=3u to=4u
let raw_mv = 1000 * raw

* calibration done
meas tran vccd_end find v(vccd) at=13u
let half = vccd_end / 2
set half = "$&half"
meas tran done_at when v(done)=$half rise=1
let done_us = 1e6 * done_at

* final code
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(trim$bit) at=13u
  if level > half
    let code = code + weight
  end
  let weight = 2 * weight
end

* residual offset after calibration
meas tran trimmed avg difference from=13u to=14u
let residual_mv = 1000 * trimmed
let applied_mv = forced_mv
print applied_mv kit_delvto_mv delvto_mv raw_mv done_us code residual_mv
.endc

.end
