* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* input and reference through 1 kOhm
vin in_src 0 0.9
rin in_src inp 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* static controls, active, at full power or in the low-power mode
vpd pd 0 0
vlp lp_on 0 {{lp}}
vclk clk 0 0
vcal cal 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0

rfb out inn 1
cload out 0 5p

* trim DAC outputs held at the follower's levels of a and o1 at code 32
* The rest of the macro stays in the deck, apart from the trim DAC, so that
* every device keeps the mismatch draw that it has in the other decks.
vdac_a dac_a 0 {{a}}
vdac_o1 dac_o1 0 {{o1}}

.control
set num_threads=1
{{steps}}
.endc
