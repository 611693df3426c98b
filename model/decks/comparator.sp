* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* calibration at a fixed code, clock low, clamps moved off o1 and g7
vpd pd 0 0
vlp lp_on 0 0
vclk clk 0 0
vcal cal 0 {vccd}
vt0 trim0 0 {{trim0}}
vt1 trim1 0 {{trim1}}
vt2 trim2 0 {{trim2}}
vt3 trim3 0 {{trim3}}
vt4 trim4 0 {{trim4}}
vt5 trim5 0 {{trim5}}

rfb out inn 1
cload out 0 5p

* balance current into o1, and the test signal
iinj 0 o1 dc {{itrip}} ac 1

.control
set num_threads=1
op
let o1_trip = v(o1)
let out_trip = v(out)
let vg6r = v(vg6r)
print o1_trip out_trip vg6r

* gains at 1 Hz, current into o1 to o1 and to out
ac lin 1 1 1
let r1_ohm = abs(v(o1))
let a2 = abs(v(out) / v(o1))
print r1_ohm a2

* out's noise referred to the current into o1
noise v(out) iinj dec 20 1k 1g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum
.endc
