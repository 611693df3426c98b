* Gear integration, because with the trapezoidal rule the kit latch that holds each decision
* flips as its gate falls, with its input still. At the default tolerance one sample at fast_hot,
* whose last decision lies within a few uV of its trip, ends a code away from the model's (0.55 mV
* against the 0.6 mV row), where a reltol of 1e-4 gave the same code.
.options method=gear

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* calibration at a fixed code, Mz off, one rising clock edge
* The operating point has the clock low, where the clamps hold o1, g7 and out as they do
* between decisions.
vpd pd 0 0
vlp lp_on 0 0
vclk clk_src 0 pulse(0 {vccd} {{edge}} 2n 2n 0.498u 1u)
rclk clk_src clk 1k
vcal cal 0 {vccd}
vt0 trim0 0 {{trim0}}
vt1 trim1 0 {{trim1}}
vt2 trim2 0 {{trim2}}
vt3 trim3 0 {{trim3}}
vt4 trim4 0 {{trim4}}
vt5 trim5 0 {{trim5}}

rfb out inn 1
cload out 0 5p

* current into o1
iinj 0 o1 dc {{current}}

.control
set num_threads=1
save v(o1) v(out) v(latch_open) v(cmp_n) v(vccd)
tran 1n {{stop}} 0 1n
wrdata {{output}}.txt v(o1) v(out) v(latch_open) v(cmp_n) v(vccd)
.endc
