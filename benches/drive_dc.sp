* rajamp resistive load, operating points: 2 kOhm and 5 pF returned to a stiff 0.9 V

.include ../analog/rajamp.spice

.options reltol=1e-4

.include drive_circuit.spice

.control
set num_threads=1
save v(inv_out) v(ref) v(inv_in) v(vdda) v(xforce.vddsw) i(vforce)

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
.endc

.end
