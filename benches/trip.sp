* rajamp calibration trip with a 1 us, a 4 us and a 0.8 us clock, at a held code

.include ../analog/rajamp.spice
.include rajamp_split.spice

* Gear integration, because with the trapezoidal rule the kit latch that holds each decision
* flips as its gate falls, with its input still. A reltol of 1e-4, because at the default the
* trip shift at tt moved from 0.2 to 6.7 uV. The step may grow to 20 ns between edges, which left
* that shift within 0.01 uV in half the time.
.options reltol=1e-4 method=gear

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* clocks, first rising edge at 0.3 us, one of them selected
vselect1 select1 0 1
vselect4 select4 0 0
vselect0p8 select0p8 0 0
vclk1 clk1 0 pulse(0 {vccd} 0.3u 2n 2n 0.498u 1u)
vclk4 clk4 0 pulse(0 {vccd} 0.3u 2n 2n 1.998u 4u)
vclk0p8 clk0p8 0 pulse(0 {vccd} 0.3u 2n 2n 0.398u 0.8u)
bclk clk_src 0 v = v(select1) * v(clk1) + v(select4) * v(clk4) + v(select0p8) * v(clk0p8)
rclk clk_src clk 1k

* code before and under test
* The first decision is taken prior codes away from the code under test (two below or two above,
* as the search's trial before its last one), so out leaves it at a rail. The code under test
* follows the second edge by 5 ns, as the logic's would.
.param prior=-2
vprior prior 0 {prior}
vswitch1 switch1 0 pwl(0 0 1.305u 0 1.307u 1)
vswitch4 switch4 0 pwl(0 0 4.305u 0 4.307u 1)
vswitch0p8 switch0p8 0 pwl(0 0 1.105u 0 1.107u 1)
bswitch switch 0 v = v(select1) * v(switch1) + v(select4) * v(switch4) + v(select0p8) * v(switch0p8)
vb0 before0 0 0
vc0 code0 0 0
bt0 t0_src 0 v = {vccd} * (v(before0) * (1 - v(switch)) + v(code0) * v(switch))
rt0 t0_src trim0 1k
vb1 before1 0 0
vc1 code1 0 0
bt1 t1_src 0 v = {vccd} * (v(before1) * (1 - v(switch)) + v(code1) * v(switch))
rt1 t1_src trim1 1k
vb2 before2 0 0
vc2 code2 0 0
bt2 t2_src 0 v = {vccd} * (v(before2) * (1 - v(switch)) + v(code2) * v(switch))
rt2 t2_src trim2 1k
vb3 before3 0 0
vc3 code3 0 0
bt3 t3_src 0 v = {vccd} * (v(before3) * (1 - v(switch)) + v(code3) * v(switch))
rt3 t3_src trim3 1k
vb4 before4 0 0
vc4 code4 0 0
bt4 t4_src 0 v = {vccd} * (v(before4) * (1 - v(switch)) + v(code4) * v(switch))
rt4 t4_src trim4 1k
vb5 before5 0 0
vc5 code5 0 0
bt5 t5_src 0 v = {vccd} * (v(before5) * (1 - v(switch)) + v(code5) * v(switch))
rt5 t5_src trim5 1k

* calibration, the follower for the operating points
vcal cal_src 0 {vccd}
rcal cal_src cal 1k
vpd pd_src 0 0
rpd pd_src pd 1k
vlp lp_src 0 0
rlp lp_src lp_on 1k

* forced offset, a current into the mirror's diode node
* More current into a lowers o1, so out rises and the latch reads low.
iforce 0 a dc 0

* follower, the top level with a brought out
xdut vdda 0 vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on vdda vbp vbp a rajamp_split
rfb out inn 1
cload out 0 5p

.control
set num_threads=1
save v(cmp_n) v(vccd) v(out) v(inp) v(prior)

* follower offsets at codes 0, 32 and 63, and for each nA into a
alter vcal dc = 0
alter vselect1 dc = 0
op
let high = v(vccd)
set high = "$&high"
let half = v(vccd) / 2
set half = "$&half"
let offset_0 = v(out) - v(inp)
set offset_0 = "$&offset_0"
foreach bit 0 1 2 3 4 5
  alter vb{$bit} dc = 1
end
op
let offset_63 = v(out) - v(inp)
set offset_63 = "$&offset_63"
alter iforce dc = 20n
op
let uv_per_na = 1e6 * (v(out) - v(inp) - $offset_63) / 20
set uv_per_na = "$&uv_per_na"
alter iforce dc = 0
if $uv_per_na < 1 or $uv_per_na > 30
  echo "Error: the follower moves $uv_per_na uV for each nA into a"
  quit 1
end
foreach bit 0 1 2 3 4
  alter vb{$bit} dc = 0
end
op
let code_step_uv = 1e6 * ($offset_0 - $offset_63) / 63
set code_step_uv = "$&code_step_uv"

* code nearest the follower's balance, held in the decision under test
* A higher code lowers the offset by one step.
let code = 32 + floor(1e6 * (v(out) - v(inp)) / $code_step_uv + 0.5)
if code < 1 or code > 62
  echo "Error: the follower at code 32 is more than 30 codes from balance"
  quit 1
end
set code = "$&code"
let rest = $code
foreach bit 0 1 2 3 4 5
  let level = rest - 2 * floor(rest / 2)
  alter vb{$bit} dc = $&level
  alter vc{$bit} dc = $&level
  let rest = floor(rest / 2)
end
op
let offset_code_uv = 1e6 * (v(out) - v(inp))
set offset_code_uv = "$&offset_code_uv"
let prior = v(prior)
set prior = "$&prior"
alter vcal dc = $high

* trip of each clock, bisected until the bracket spans 1 uV at the input
* The decision is read 0.79 us after the second edge, where the latch holds it until the next
* edge of even the 0.8 us clock.
let resolution = 1 / $uv_per_na * 1e-9
set resolution = "$&resolution"
let rest = $code + $prior
foreach bit 0 1 2 3 4 5
  let level = rest - 2 * floor(rest / 2)
  alter vb{$bit} dc = $&level
  let rest = floor(rest / 2)
end
foreach clock 1 2 3
  alter vselect1 dc = 0
  alter vselect4 dc = 0
  alter vselect0p8 dc = 0
  if $clock = 1
    alter vselect1 dc = 1
    set period = 1e-6
  end
  if $clock = 2
    alter vselect4 dc = 1
    set period = 4e-6
  end
  if $clock = 3
    alter vselect0p8 dc = 1
    set period = 0.8e-6
  end
  let read_at = 0.3e-6 + $period + 0.79e-6
  set read_at = "$&read_at"
  let stop = $read_at + 5e-9
  set stop = "$&stop"

  * first bracket, at the fine tolerance: within 50 nA of the follower's balance (the trip lies
  * within 40 nA of it at every corner), or within 1.5 nA of the 1 us trip (10 uV at the input)
  option reltol=1e-4
  let low = -1e-9 * $offset_code_uv / $uv_per_na - 50e-9
  let upper = low + 100e-9
  if $clock > 1
    let low = $trip_1 - 1.5e-9
    let upper = $trip_1 + 1.5e-9
  end
  set low = "$&low"
  set upper = "$&upper"
  alter iforce dc = $low
  tran 2n $stop 0 20n
  meas tran level find v(cmp_n) at=$read_at
  set low_ok = 0
  if level > $half
    set low_ok = 1
  end
  alter iforce dc = $upper
  tran 2n $stop 0 20n
  meas tran level find v(cmp_n) at=$read_at
  set upper_ok = 0
  if level < $half
    set upper_ok = 1
  end

  * A trip outside that bracket is found at the default tolerance, which moves a trip by a few
  * uV: the bracket grows fourfold on the side of the trip, up to 6.4 uA either way, is bisected
  * to 4 nA, and is then taken again at the fine tolerance within 2.5 nA of the middle, growing
  * twofold on the side of the trip.
  if $low_ok = 0 or $upper_ok = 0
    option reltol=1e-3
    while $low_ok = 0 or $upper_ok = 0
      if $low_ok = 0 and $upper_ok = 0
        echo "Error: the decision reads the same way on both sides of the bracket with clock $clock"
        quit 1
      end
      let width = $upper - $low
      if abs($low) > 6.4e-6 or abs($upper) > 6.4e-6
        echo "Error: the decision does not change between -6.4 uA and 6.4 uA with clock $clock"
        quit 1
      end
      if $low_ok = 0
        set upper = "$low"
        set upper_ok = 1
        let low = $low - 4 * width
        set low = "$&low"
        alter iforce dc = $low
        tran 2n $stop 0 20n
        meas tran level find v(cmp_n) at=$read_at
        if level > $half
          set low_ok = 1
        end
      else
        set low = "$upper"
        set low_ok = 1
        let upper = $upper + 4 * width
        set upper = "$&upper"
        alter iforce dc = $upper
        tran 2n $stop 0 20n
        meas tran level find v(cmp_n) at=$read_at
        if level < $half
          set upper_ok = 1
        end
      end
    end
    let width = $upper - $low
    while width > 4e-9
      let middle = ($low + $upper) / 2
      set middle = "$&middle"
      alter iforce dc = $middle
      tran 2n $stop 0 20n
      meas tran level find v(cmp_n) at=$read_at
      if level < $half
        set upper = "$middle"
      else
        set low = "$middle"
      end
      let width = $upper - $low
    end
    option reltol=1e-4
    let middle = ($low + $upper) / 2
    let low = middle - 2.5e-9
    let upper = middle + 2.5e-9
    set low = "$&low"
    set upper = "$&upper"
    alter iforce dc = $low
    tran 2n $stop 0 20n
    meas tran level find v(cmp_n) at=$read_at
    set low_ok = 0
    if level > $half
      set low_ok = 1
    end
    alter iforce dc = $upper
    tran 2n $stop 0 20n
    meas tran level find v(cmp_n) at=$read_at
    set upper_ok = 0
    if level < $half
      set upper_ok = 1
    end
    set grown = 0
    while $low_ok = 0 or $upper_ok = 0
      if ($low_ok = 0 and $upper_ok = 0) or $grown > 5
        echo "Error: the fine bracket does not close near the trip found at the default tolerance with clock $clock"
        quit 1
      end
      let width = $upper - $low
      if $low_ok = 0
        set upper = "$low"
        set upper_ok = 1
        let low = $low - width
        set low = "$&low"
        alter iforce dc = $low
        tran 2n $stop 0 20n
        meas tran level find v(cmp_n) at=$read_at
        if level > $half
          set low_ok = 1
        end
      else
        set low = "$upper"
        set low_ok = 1
        let upper = $upper + width
        set upper = "$&upper"
        alter iforce dc = $upper
        tran 2n $stop 0 20n
        meas tran level find v(cmp_n) at=$read_at
        if level < $half
          set upper_ok = 1
        end
      end
      let grown = $grown + 1
      set grown = "$&grown"
    end
  end

  * bisect at the fine tolerance
  let width = $upper - $low
  while width > $resolution
    let middle = ($low + $upper) / 2
    set middle = "$&middle"
    alter iforce dc = $middle
    tran 2n $stop 0 20n
    meas tran level find v(cmp_n) at=$read_at
    if level < $half
      set upper = "$middle"
    else
      set low = "$middle"
    end
    let width = $upper - $low
  end
  let trip = ($low + $upper) / 2
  set trip_{$clock} = "$&trip"
end

* trips in uV at the input, their shifts from the 1 us trip, and the offset that the
* comparator balances against the follower's at the same code
let uv_per_na = $uv_per_na
let code_step_uv = $code_step_uv
let code = $code
let offset_code_uv = $offset_code_uv
let trip_1us_uv = 1e9 * $trip_1 * $uv_per_na
let trip_4us_uv = 1e9 * $trip_2 * $uv_per_na
let trip_0p8us_uv = 1e9 * $trip_3 * $uv_per_na
let trip_shift_uv = abs(trip_4us_uv - trip_1us_uv)
if abs(trip_0p8us_uv - trip_1us_uv) > trip_shift_uv
  let trip_shift_uv = abs(trip_0p8us_uv - trip_1us_uv)
end
let trip_error_uv = offset_code_uv + trip_1us_uv
print uv_per_na code_step_uv code offset_code_uv trip_1us_uv trip_4us_uv trip_0p8us_uv trip_shift_uv trip_error_uv
.endc

.end
