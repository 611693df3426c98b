* rajamp power-down and calibration switches

.subckt rajamp_switches vdda vssa vddsw pd cal clk inp inn vcm inp_i inn_i vbp vbn vbn_trim vg6r vrz vrz_sw o1 g7 out vfn vfp vbn_ab vg7r pd_a pd_an latch_open sample_on detect lp_on lp_an

* buffer pd onto vdda
* Local gates use L = 0.5, because at L = 0.15 each one leaks about 30 nA at fast_hot in power-down
xpd1p pd_an pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1n pd_an pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2p pd_a pd_an vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2n pd_a pd_an vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* invert cal
xcl1p cal_n cal vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl1n cal_n cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down pulls on the bias lines and o1
* Regular-Vt devices, so each supply path holds one off device with low leakage at 70 C
xpdvbp vbp pd_an vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvbn vbn pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdtrm vbn_trim pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdg6r vg6r pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvrz vrz pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdo1 o1 pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdfn vfn pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdab vbn_ab pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdfp vfp pd_an vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdg7 g7 pd_an vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* M7 supply switch
* M7 is lvt, so with g7 at vdda it still leaks through M6 at fast_hot, 70 C. The regular-Vt header
* cuts that path. It is wide because it carries the output's source current.
xhead vddsw head_off vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* header gate, slow to open
* A weak pull-up holds the header on until g7 has reached vdda. If the header opens first,
* g7 rising through M7's gate capacitance pumps the floating vddsw above vdda. Wake is fast,
* because the pull-down is strong.
xhdp head_off pd_an vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdn head_off pd_an vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input gates, lvt to stay under 3 kOhm at 0.9 V on slow_cold
xinpn inp cal_n inp_i vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinpp inp cal inp_i vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinnn inn cal_n inn_i vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnp inn cal inn_i vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm gates, closed in calibration
xcmpn vcm cal inp_i vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpp vcm cal_n inp_i vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmnn vcm cal inn_i vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmnp vcm cal_n inn_i vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Rz gate, open in calibration and power-down
* rz_off = cal or pd, a NOR and an inverter
xrzn1p rzx cal vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzn2p rz_on pd_a rzx vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzn1n rz_on cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrzn2n rz_on pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrzip rz_off rz_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzin rz_off rz_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* A PMOS passes vrz (near 1.45 V), where an NMOS would have almost no overdrive
xrzpass vrz rz_off vrz_sw vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzpull vrz_sw rz_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* preset after each rising clock edge
* dly is precharged while clk is low and discharged by a sink mirrored from vbn once clk rises,
* so preset_n is low from each rising edge in calibration for a time that scales with the bias
* (about 150 ns at slow_cold).
* The sink runs in calibration only, because its switching kicks vbn and so the tail current at
* every clock edge while the follower is in use.
xdlyp dly clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyn dly clk dlyc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyc dlyc cal dlys vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyi dlys vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA, a twentieth of the vbn diode
xcdly dly vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; short, so the clamps have time to settle before the next window

* preset_n = not (cal and clk and dly)
xpre1p preset_n cal vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2p preset_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3p preset_n dly vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1n preset_n cal presety vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2n presety clk presetz vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3n presetz dly vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision strobe
* strobe is charged during each preset and discharged after it by a sink mirrored from vbn, so
* the decision latch closes a fixed time after the preset, whatever the clock period. The
* clock's falling edge plays no part. Outside calibration strobe is held low.
xstrp strobe preset_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrn strobe preset_n strc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrc strc cal strs vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstri strs vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA, as the preset's sink
xstroff strobe cal_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcstr strobe vssa sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 ; window of 0.4 us at slow_cold, so the latch closes 0.55 us after the edge

* latch window, after the preset and before the strobe
xwin1p windowx preset_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin2p windowx strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin1n windowx preset_n windowy vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin2n windowy strobe vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin3p latch_open windowx vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin3n latch_open windowx vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamps, on in calibration outside the latch window
* They hold o1, g7 and out from the strobe to the end of the next preset, so every decision
* starts from the same state whatever the clock period, and no node runs to a rail. They close
* about 10 ns after the latch, through a slow inverter, because the clamp's kick on out reaches
* the latch through the detector and must not win the race. sample_on, from the same slow
* inverter, enables the sampling gate, so the latch's input stays still while it holds.
xwd1p window_late windowx vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwd1n window_late windowx vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcwd window_late vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 10 ns
xwd2p windowx_late window_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwd2n windowx_late window_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsmp1p sample_on windowx_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmp1n sample_on windowx_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk1p clampx cal vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2p clampx windowx vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk3p clampx windowx_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1n clampx cal clampy vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2n clampy windowx clampz vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk3n clampz windowx_late vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk4p clamp clampx vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk4n clamp clampx vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* o1 to vg6r
xclamp o1 clamp vg6r vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* g7 to out
* M7 runs as a diode at M6's current, so out sits at g7's quiescent level with the output stage
* balanced, where the level detector below switches, and the decision starts from rest.
* PMOS and lvt, because g7 sits 0.7 V below vdda. L 0.7 keeps its leak in power-down, from
* g7's pull-up through out into M6, near 10 nA at fast_hot and 70 C; W 1.5 gives the clamp
* enough current at slow_cold and little charge on its release.
xclampg7 g7 clampx out vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58

* out level detector for the sampling gate
* A copy of the vfp stack's M7 finger, its gate on out, switches where out crosses vg7r, which is
* where the g7 clamp leaves out, and gives the sampling gate a full swing. The kit gate's own
* threshold (0.69 V at slow_cold to 0.91 V at fast_hot) lies 0.2 to 0.6 V below that level,
* which the decision could not cross in time at fast_hot.
* The sink has a diode of its own. On vbn_ab, the detector's swing kicked the class-AB sink and
* the output stage rang through it.
xdetp detect_n out vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one M7 finger
xdetn detect_n detbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 uA at tt, the threshold moves 3 mV for 10%
xdetd detbias detbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetf detfeed vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=19 l=1.5 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; 0.4 vbp units
xdets detbias cal_n detfeed vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off outside calibration
xdetoff detect_n cal vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds detect low outside calibration
xdet1p detect detect_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet1n detect detect_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low-power entry after the bias is up
* ready_x is charged in power-down and discharged after release by a sink mirrored from vbn, so
* it falls only once the bias runs. It then sits at vssa, where the sink carries no current.
xrdyp ready_x pd_an vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdyn ready_x pd_an readys vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdyi readys vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
xcrdy ready_x vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.35 us after the bias is up at tt
xrdy1p ready ready_x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdy1n ready ready_x vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lp_an = not (lp_on and ready)
xlp1p lp_an lp_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2p lp_an ready vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1n lp_an lp_on lpy vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2n lpy ready vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_inp_i inp_i vssa 10f
cw_inn_i inn_i vssa 10f
cw_vrz_sw vrz_sw vssa 5f
cw_clamp clamp vssa 5f

.ends rajamp_switches
