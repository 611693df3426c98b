* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* static controls, calibration with the clock low, so the o1 clamp is open
vpd pd 0 0
vlp lp_on 0 0
vclk clk 0 0
vcal cal 0 {vccd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0

rfb out inn 1
cload out 0 5p

* servo current into o1, holding cmp_n at the flop threshold
* 0.1 mA/V leaves cmp_n within 10 mV of vccd/2 for a trip current of 1 uA,
* which is under a microvolt at the pair's input.
bservo 0 o1 i = {{servo}} * (v(vccd) / 2 - v(cmp_n))

.control
set num_threads=1
{{steps}}
.endc
