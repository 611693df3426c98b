* rajamp follower input range after calibration

.include ../analog/rajamp.spice
.include cal_logic.spice

* Gear integration, because with the trapezoidal rule the kit latch that holds each decision
* flips as its gate falls, with its input still. A reltol of 1e-4, because at the default
* tolerance the highest input at slow_cold fell from 1.12 to 0.99 V.
.options reltol=1e-4 method=gear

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
vlp lp_src 0 0
rlp lp_src lp 1k

* input at 0.9 V, then down to 0.1 V in 10 mV steps of 0.3 us from 11 us
* Each step is a 7.5 ns ramp, then a flat level. From 35.3 us the input ramps back to 0.9 V in
* 0.4 us, and from 37.3 us it steps up to 1.4 V in the same way.
.param hold=0.3u
.param back=35.3u
.param rise=37.3u
bin in_src 0 v = time < 11u ? 0.9 :
+ time < back ? 0.9 - 0.01 * min(80, floor((time - 11u) / hold) + min(1, 40 * ((time - 11u) / hold - floor((time - 11u) / hold)))) :
+ time < rise ? 0.1 + 0.8 * min(1, (time - back) / 0.4u) :
+ 0.9 + 0.01 * min(50, floor((time - rise) / hold) + min(1, 40 * ((time - rise) / hold - floor((time - rise) / hold))))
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
save v(out) v(inp)
tran 5n 52.4u 0 5n
let difference = v(out) - v(inp)

* error at 0.9 V after calibration
meas tran reference avg difference from=10.8u to=11u
let error_900_mv = 1000 * reference

* walk down the steps until the error leaves 1.5 mV of its value at 0.9 V
let input_low_v = 0.9
let inside = 1
let step = 1
while step <= 80
  let finish = 11u + (step + 1) * 0.3u
  let begin = finish - 0.1u
  meas tran level avg difference from=$&begin to=$&finish
  let shift_mv = 1000 * (level - reference)
  if inside = 1
    if abs(shift_mv) <= 1.5
      let input_low_v = 0.9 - 0.01 * step
    else
      let inside = 0
    end
  end
  if step = 50
    let shift_400_mv = shift_mv
  end
  let step = step + 1
end

* error back at 0.9 V before the walk up
meas tran level avg difference from=37.2u to=37.3u
let shift_return_mv = 1000 * (level - reference)

* walk up the steps until the error leaves 1.5 mV of its value at 0.9 V
let input_high_v = 0.9
let inside = 1
let step = 1
while step <= 50
  let finish = 37.3u + step * 0.3u
  let begin = finish - 0.1u
  meas tran level avg difference from=$&begin to=$&finish
  let shift_mv = 1000 * (level - reference)
  if inside = 1
    if abs(shift_mv) <= 1.5
      let input_high_v = 0.9 + 0.01 * step
    else
      let inside = 0
    end
  end
  let step = step + 1
end
print error_900_mv shift_400_mv input_low_v shift_return_mv input_high_v
.endc

.end
