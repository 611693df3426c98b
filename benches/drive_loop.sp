* rajamp loop gain into 2 kOhm and 5 pF, the follower at 0.9 V and at 0.4 V

.include ../analog/rajamp.spice

.options reltol=1e-4

.include drive_circuit.spice

.control
set num_threads=1
save v(fol_out) v(fol_inn)

* loop gain of the loaded follower
ac dec 40 1 1g
let tloop = -v(fol_out) / v(fol_inn)
wrdata driveloop.txt tloop

* loop gain of the loaded follower at 0.4 V
alterparam folstart=0.4
reset
ac dec 40 1 1g
let tloop = -v(fol_out) / v(fol_inn)
wrdata driveloop_low.txt tloop
.endc

.end
