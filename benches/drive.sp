* rajamp resistive load: 2 kOhm and 5 pF returned to a stiff 0.9 V

.include ../analog/rajamp.spice

.options reltol=1e-4

.include drive_circuit.spice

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
