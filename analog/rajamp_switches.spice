* rajamp power-down and calibration switches

.subckt rajamp_switches vdda vssa vddsw pd cal clk inp inn vcm inp_i inn_i vbp vbn vbn_trim vg6r vrz vrz_sw o1 g7 out vfn vfp vbn_ab vg7r pd_a pd_an latch_open lp_on lp_a lp_an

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

* preset pulse after each rising clock edge
* dly is precharged while clk is low and discharged by a sink mirrored from vbn once clk rises,
* so the clamp below opens about 0.11 us after the edge at tt (65 to 200 ns over the corners)
* and o1 is free for the rest of the cycle.
* The sink runs in calibration only, because its switching kicks vbn and so the tail current at
* every clock edge while the follower is in use.
xdlyp dly clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyn dly clk dlyc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyc dlyc cal dlys vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyi dlys vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA, a twentieth of the vbn diode
xcdly dly vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF at tt, 29 to 40 fF over the corners

* o1 clamp to vg6r, from each rising edge while dly is high
* A decision starts from the replica's VGS6, not from the last saturated state. The clamp is kept
* short because o1 recovers from the preset with a time constant near 0.5 us.
xclk1p clampx cal vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2p clampx clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk4p clampx dly vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1n clampx cal clampy vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2n clampy clk clampz vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk4n clampz dly vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk3p clamp clampx vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk3n clamp clampx vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclamp o1 clamp vg6r vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* out preset to vcm with o1
* Without it out starts each decision from the last one's rail, and a small residue takes longer
* than a cycle to carry it across the sampling gate's threshold, so the code followed the clock.
xclampout out clamp vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt to pass 0.9 V at 1.62 V

* g7 preset to its quiescent level with o1
* After a decision g7 sits near a rail, and Ib alone takes it back in about a microsecond at
* slow_cold. Until then the floating control pulls on o1, so the next decision leaned on the last
* one. vg7r is the bias's diode-connected M7 finger, which sources strongly when g7 pulls it down.
xclampg7 g7 clampx vg7r vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS, g7 sits 0.7 V below vdda

* decision strobe
* strobe is charged during each o1 preset and discharged after it by a sink mirrored from vbn, so
* the latch on the sampling gate closes a fixed time after the preset, whatever the clock period.
* The clock's falling edge plays no part. Outside calibration strobe is held low.
xstrp strobe clampx vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrn strobe clampx strc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrc strc cal strs vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstri strs vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA, as the preset's sink
xstroff strobe cal_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcstr strobe vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; strobe about 2.5 presets after the edge

* latch window, after the preset and before the strobe
xwin1p windowx clampx vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin2p windowx strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin1n windowx clampx windowy vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin2n windowy strobe vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin3p latch_open windowx vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin3n latch_open windowx vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low-power entry after the bias is up
* ready_x is charged in power-down and discharged after release by a sink mirrored from vbn, so
* it falls only once the bias runs. It then sits at vssa, where the sink carries no current.
xrdyp ready_x pd_an vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdyn ready_x pd_an readys vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdyi readys vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
xcrdy ready_x vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.35 us after the bias is up at tt
xrdy1p ready ready_x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdy1n ready ready_x vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lp_a = lp_on and ready
xlp1p lp_an lp_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2p lp_an ready vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1n lp_an lp_on lpy vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2n lpy ready vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp3p lp_a lp_an vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp3n lp_a lp_an vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates
cw_inp_i inp_i vssa 10f
cw_inn_i inn_i vssa 10f
cw_vrz_sw vrz_sw vssa 5f
cw_clamp clamp vssa 5f

.ends rajamp_switches
