* rajamp resistive load: 2 kOhm and 5 pF returned to a stiff 0.9 V

.include ../analog/rajamp.spice

.options reltol=1e-4

* supplies up from the start
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* references through 1 kOhm, and the load's own 0.9 V
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
vref ref_src 0 0.9
rref ref_src ref 1k
vload load_ref 0 0.9

* static controls, code 32
.param code=32
.param release=0
vclk clk_src 0 0
rclk clk_src clk 1k
vcal cal_src 0 0
rcal cal_src cal 1k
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
vpd_on pd_on_src 0 0
rpd_on pd_on_src pd_on 1k

* inverting gain of -1 around 0.9 V, out driven to 0.2 V and to vdda - 0.2 V
* Both inputs stay at 0.9 V, where the pair has its headroom at every supply. The source
* swings 5% further for its 1 kOhm beside the 20 kOhm input resistor.
.param side=0
vinv inv_src 0 {0.9 + 1.05 * (0.7 - side * (vdd - 0.4))}
rinv inv_src inv_in 1k
xrin inv_in inv_sum vssa sky130_fd_pr__res_high_po w=1 l=70
xrfb inv_out inv_sum vssa sky130_fd_pr__res_high_po w=1 l=70
vssa vssa 0 0
xinv vdda 0 vccd ref inv_sum inv_out vcm pd_on clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_inv lp_on rajamp
rload_inv inv_out load_ref 2k
cload_inv inv_out 0 5p

* follower: loop gain, slew and wake
* The loop is broken at inn by a series source, closed at DC. In the wake run the input steps
* from 0.9 V to 0.4 V as power-down is released, so the load draws current at the end.
* The loop is also taken with the input at 0.4 V (folstart), where M6 sinks the load's
* 0.25 mA, o1 sits about 0.1 V higher and Mz has that much less gate drive.
.param folstart=0.9
* The slew run steps back to 0.9 V at folback. The wake runs move it past their end, so the
* output ends at 0.4 V and the settling is measured against that level.
.param folback=2u
vfol fol_src 0 pwl(0 {folstart} 0.5u {folstart} 0.501u 0.4 {folback} 0.4 {folback + 1n} 0.9)
rfol fol_src fol_in 1k
vpd pd_src 0 pwl(0 {vccd * release} 1u {vccd * release} 1.001u 0)
rpd pd_src pd 1k

* full power unless a row sets lp
.param lp=0
vlp lp_src 0 {lp * vccd}
rlp lp_src lp_on 1k
xfol vdda 0 vccd fol_in fol_inn fol_out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_fol lp_on rajamp
vinj fol_inn fol_out dc 0 ac 1
rload_fol fol_out load_ref 2k
cload_fol fol_out 0 5p

* output forced 0.2 V from a rail, inputs overdriven by 0.1 V
.param high=0
vover over_src 0 {1.0 - 0.2 * high}
rover over_src over_inn 1k
xforce vdda 0 vccd ref over_inn force_out vcm pd_on clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_force lp_on rajamp
vforce force_out 0 {0.2 + high * (vdd - 0.4)}

.control
set num_threads=1
save v(inv_out) v(inv_src) v(ref) v(fol_out) v(fol_in) v(xfol.g7) v(xfol.o1) v(vdda) v(xforce.vddsw) i(vforce)

* quiescent point of the output stage, no load current
op
let iq_ua = 1e6 * @m.xfol.xswitches.xhead.msky130_fd_pr__pfet_01v8[id]
print iq_ua

* peak sink at 0.2 V and source at vdda - 0.2 V
op
let sink_peak_ma = -1000 * vforce#branch
print sink_peak_ma
alterparam high=1
reset
op
let source_peak_ma = 1000 * vforce#branch
let header_drop_mv = 1000 * (v(vdda) - v(xforce.vddsw))
print source_peak_ma header_drop_mv
alterparam high=0
reset

* loop gain of the loaded follower, and the pole at g7
ac dec 40 1 1g
let tloop = -v(fol_out) / v(fol_inn)
wrdata driveloop.txt tloop
let g7_ratio = db(v(xfol.g7) / v(xfol.o1))
meas ac g7_dc find g7_ratio at=1k
let g7_drop = g7_ratio - g7_dc
meas ac g7_pole when g7_drop=-3 fall=1
let g7_pole_mhz = g7_pole / 1e6
print g7_pole_mhz

* loop gain of the loaded follower at 0.4 V
alterparam folstart=0.4
reset
ac dec 40 1 1g
let tloop = -v(fol_out) / v(fol_inn)
wrdata driveloop_low.txt tloop
alterparam folstart=0.9
reset

* inverting error at 0.2 V, then at vdda - 0.2 V
* Each op starts a plot of its own, so the larger error is carried in a variable.
set largest = 0
foreach side 0 1
  alterparam side=$side
  reset
  op
  let ideal = 2 * v(ref) - v(inv_in)
  let error_mv = 1000 * abs(v(inv_out) - ideal)
  let out_v = v(inv_out)
  print out_v error_mv
  if error_mv > $largest
    set largest = "$&error_mv"
  end
end
let drive_error_mv = $largest
print drive_error_mv
alterparam side=0
reset

* settled error across the output range, for the datasheet
dc vinv 0 1.8 0.02
let ideal_out = 2 * v(ref) - v(inv_in)
let error_out_mv = 1000 * (v(inv_out) - ideal_out)
wrdata drivesweep.txt ideal_out error_out_mv

* follower slew
tran 2n 3.5u 0 2n
meas tran fall_start when v(fol_out)=0.8 fall=1
meas tran fall_end when v(fol_out)=0.5 fall=1
meas tran rise_start when v(fol_out)=0.5 rise=1 td=2u
meas tran rise_end when v(fol_out)=0.8 rise=1 td=2u
let slew_down_v_per_us = 0.3e-6 / (fall_end - fall_start)
let slew_up_v_per_us = 0.3e-6 / (rise_end - rise_start)
print slew_up_v_per_us slew_down_v_per_us

* wake from a settled power-down, codes 16 and 48
alterparam release=1
alterparam folback=10u
foreach code 16 48
  alterparam code=$code
  reset
  tran 2n 6u 0 2n
  wrdata drivewake{$code}.txt v(fol_out)
end
.endc

.end
