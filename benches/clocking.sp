* rajamp calibration with a 1 us, a 4 us and a 0.8 us clock

.include ../analog/rajamp.spice
.include cal_logic.spice

* Gear integration, because with the trapezoidal rule the kit latch that holds each decision
* flips as its gate falls, with its input still. At the default tolerance the offset bench gave
* the offsets of a reltol of 1e-4 within 1 nV (tt, sample 1), in about a third of the time.
.options method=gear

* supplies, ramped in 0.5 us
vdda vdda 0 pwl(0 0 0.5u {vdd})
vccd vccd 0 pwl(0 0 0.5u {vccd})

* clock, 1 us period to 11.2 us, 4 us from 13 us to 43.2 us, then 0.8 us from 44.5 us
* The later calibrations run in the same transient, because the logic's
* co-simulation cannot be restarted after a reset.
vclk1 clk1 0 pulse(0 {vccd} 0.5u 2n 2n 0.498u 1u)
vclk4 clk4 0 pulse(0 {vccd} 13u 2n 2n 1.998u 4u)
vclk0p8 clk0p8 0 pulse(0 {vccd} 44.5u 2n 2n 0.398u 0.8u)
bclk clk_src 0 v = time < 11.2u ? v(clk1) : (time < 43.2u ? v(clk4) : v(clk0p8))
rclk clk_src clk 1k

* reset released at 1 us, asserted again from 10 us to 12 us and from 42.2 us to 44 us
vrst rst_src 0 pwl(0 0 1u 0 1.002u {vccd} 10u {vccd} 10.002u 0 12u 0 12.002u {vccd}
+ 42.2u {vccd} 42.202u 0 44u 0 44.002u {vccd})
rrst rst_src rst_n 1k

vpd pd_src 0 0
rpd pd_src pd 1k
* low-power request high from power-on
* The logic must hold full power through every search, so the three codes stay equal.
vlp lp_src 0 pwl(0 0 0.5u {vccd})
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
set num_threads=1
save v(cmp_n) v(vccd) v(vdda) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vccd)
save v(xdut.xswitches.clamp) v(xdut.latch_open) v(xdut.sample_n)

tran 5n 51u 0 5n

* 1 us clock, decisions on the rising edges at 3.5 us to 8.5 us
meas tran vccd_end find v(vccd) at=9.9u
let half = vccd_end / 2
set half = "$&half"
meas tran done_1us when v(done)=$half rise=1
let code_1us = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(trim$bit) at=9.9u
  if level > half
    let code_1us = code_1us + weight
  end
  let weight = 2 * weight
end

* vccd current through the 1 us search
meas tran vccd_search avg i(vccd) from=2.6u to=8.4u
let ivccd_cal_ua = -1e6 * vccd_search

* preset, strobe and the sampling gate at the strobe, 1 us clock
* The preset ends where the clamps open after the edge, and the strobe where the latch closes.
* Each measure starts from -1, because a failed one keeps its old value, and a preset or
* strobe that is not found in its cycle stops the run.
meas tran vdda_end find v(vdda) at=9.9u
let vdda_half = vdda_end / 2
set vdda_half = "$&vdda_half"
let preset_ns = 0
let strobe_ns = 0
let cmp_margin_v = vccd_end / 2
let decision = 1
foreach edge 2.5u 3.5u 4.5u 5.5u 6.5u 7.5u
  let edge_time = $edge
  let clamp_off = -1
  let latch_close = -1
  meas tran clamp_off when v(xdut.xswitches.clamp)=$vdda_half fall=1 td=$edge
  meas tran latch_close when v(xdut.latch_open)=$vdda_half fall=1 td=$edge
  if clamp_off < edge_time or latch_close < clamp_off or latch_close > edge_time + 0.8u
    echo "Error: no preset and strobe inside 0.8 us of the clock edge at $edge"
    quit 1
  end
  if 1e9 * (clamp_off - edge_time) > preset_ns
    let preset_ns = 1e9 * (clamp_off - edge_time)
  end
  if 1e9 * (latch_close - edge_time) > strobe_ns
    let strobe_ns = 1e9 * (latch_close - edge_time)
  end

  * distance of the sampling gate's output from its nearer rail at the strobe
  * The margin is the least distance from vccd/2, where the latch is least sure.
  meas tran level find v(xdut.sample_n) at=$&latch_close
  let from_rail = abs(level)
  if abs(vccd_end - level) < from_rail
    let from_rail = abs(vccd_end - level)
  end
  let cmp_rail{$&decision}_v = from_rail
  let from_threshold = abs(level - vccd_end / 2)
  if from_threshold < cmp_margin_v
    let cmp_margin_v = from_threshold
  end
  let decision = decision + 1
end

* 4 us clock, decisions on the rising edges at 21 us to 41 us
meas tran done_4us when v(done)=$half rise=2
let code_4us = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(trim$bit) at=41.9u
  if level > half
    let code_4us = code_4us + weight
  end
  let weight = 2 * weight
end

* 0.8 us clock, decisions on the rising edges at 46.1 us to 50.1 us
meas tran done_0p8us when v(done)=$half rise=3
let code_0p8us = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(trim$bit) at=50.8u
  if level > half
    let code_0p8us = code_0p8us + weight
  end
  let weight = 2 * weight
end

* strobe inside every 0.8 us cycle
let strobe_0p8us_ns = 0
foreach edge 45.3u 46.1u 46.9u 47.7u 48.5u 49.3u
  let edge_time = $edge
  let latch_close = -1
  meas tran latch_close when v(xdut.latch_open)=$vdda_half fall=1 td=$edge
  if latch_close < edge_time or latch_close > edge_time + 0.8u
    echo "Error: the latch does not close inside the 0.8 us cycle from $edge"
    quit 1
  end
  if 1e9 * (latch_close - edge_time) > strobe_0p8us_ns
    let strobe_0p8us_ns = 1e9 * (latch_close - edge_time)
  end
end

let code_difference = code_4us - code_1us
let code_difference_fast = code_0p8us - code_1us
print code_1us code_4us code_difference cmp_margin_v cmp_rail1_v cmp_rail2_v cmp_rail3_v cmp_rail4_v cmp_rail5_v cmp_rail6_v
print code_0p8us code_difference_fast preset_ns strobe_ns strobe_0p8us_ns ivccd_cal_ua
.endc

.end
