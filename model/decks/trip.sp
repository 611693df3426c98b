* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* static controls, calibration with the clock low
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

* servo current into o1, holding the level detector at its switching point
* The clamps of the switches are moved off o1 and g7 in this deck, so the two stages run open
* loop and out settles where the detector switches. Holding detect at vdda/2 rather than at
* the sampling gate's threshold moves out by well under a millivolt, under 0.1 uV at the input.
bservo 0 o1 i = {{servo}} * (v(detect) - v(vdda) / 2)

.control
set num_threads=1
{{steps}}
.endc
