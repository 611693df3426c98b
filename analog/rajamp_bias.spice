* rajamp bias block

* ten trim reference units, gate on drain
.subckt rajamp_bias_unit_row d s
xm0 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; same device as a DAC unit sink
xm1 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm2 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm3 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm4 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm5 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm6 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm7 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm8 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm9 d d s s sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
.ends rajamp_bias_unit_row

.subckt rajamp_bias vdda vssa pd pd_n vbp vbn vbn_trim vg6r vrz vfn vfp vbn_ab vg7r lp_n


* beta multiplier
xmp_diode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; the vbp unit of the tail and M7, 10 uA
xmp_mirror mirror_drain vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 1:1 with the diode
xmn_mirror_sw vbn pd_n mirror_drain vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 12 mV at 10 uA on slow_cold
xmn_diode vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; near weak inversion, long for output resistance
xmn_ratio0 vbp vbn core_res vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; ratio 8 in units of the diode
xmn_ratio1 vbp vbn core_res vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn_ratio2 vbp vbn core_res vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn_ratio3 vbp vbn core_res vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn_ratio4 vbp vbn core_res vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn_ratio5 vbp vbn core_res vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn_ratio6 vbp vbn core_res vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn_ratio7 vbp vbn core_res vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr_core core_res res_low vssa sky130_fd_pr__res_high_po w=0.35 l=7.85 ; 10 uA at tt, width of xr_vgs so their ratio holds over corners

* low-power resistor
* lp_n is high in power-down and until the bias is ready, so the core always starts at full power.
* The core is not quite in weak inversion, so a quarter of the current takes 3.97 times the
* resistance, not 4.
xr_lp res_low vssa vssa sky130_fd_pr__res_high_po w=0.35 l=23.3 ; a quarter of the current at every corner, width of xr_core
xmn_res_sw res_low lp_n vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 0.75 mV at 10 uA, so full power moves by 0.2%

* start-up
* The kick is cut by pd_n rather than by clearing start, which stays high in
* power-down and fires the moment pd falls. xc_start lifts start during a
* supply ramp, before vrz can float up, and xmp_stack_hold keeps vrz low until
* the kick ends.
xmp_start_detect start vrz vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; regular Vt, off with vrz up at fast_hot
xc_start start vdda sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 50 fF, several times the node
xmn_start_sense start vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; beats the detector once vbn is up
xmn_start_kick vbp start kick_mid vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vt to fire early in a ramp, wide for the vbp load
xmn_start_kick_sw kick_mid pd_n vbn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; power-down cut

* replica of M6 and the Rz gate stack
* The replica runs a little under M6's quiescent density, because M6's drain sits at 0.9 V and
* draws more current at the same VGS. vg6r then lies within 4 mV of o1's quiescent level, which
* the calibration preset needs: a few millivolts there swing the class-AB output rail to rail.
* Under the 0.42/2 um Mz gate diode the stack's feed has only 0.17 V left at slow_cold and 1.62 V,
* where it gives 1.8 uA. The replica's feed is 6.7 um for that, and vg6r lies within 1.7 mV of o1's
* quiescent level at tt, slow_cold and fast_hot (operating point on the schematic).
* In the low-power mode the stack runs at a quarter of its current through a diode of a quarter
* W/L, so vrz keeps its overdrive and Mz its gate drive when M6 sinks a 2 kOhm load. The switch
* sits at the diode's foot, near vg6r, where an NMOS has overdrive.
xmp_replica replica_drain vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6.7 l=1.5 ad=1.943 as=1.943 pd=13.98 ps=13.98 ; 1.5 uA at tt, the stack adds the rest
xmn_replica_sw vg6r pd_n replica_drain vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 mV on slow_cold, where an NMOS has little overdrive
xmn_replica vg6r vg6r vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; one M6 finger at 4 uA, the o1 preset level in calibration
xmp_stack stack_drain vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 ; 2.6 uA, returns through the replica
xmp_stack_sw stack_mid pd stack_drain vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 mV, taken from the headroom
xmp_stack_hold vrz start stack_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 mV, taken from the headroom
xmn_stack vrz vrz stack_low vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; W/L 0.21 in strong inversion, so Mz keeps its gate drive as o1 rises
xmn_stack_lp stack_low vrz vg6r vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; makes the diode 0.42/8 um, a quarter W/L for a quarter current
xmn_stack_sw stack_low lp_n vg6r vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; under 1 mV on vrz at full power

* class-AB sink reference
* A half-size copy of the Ib source and its switch, its drain held at the quiescent g7 by a copy of
* Mfp, so this branch carries Ib/2 at the operating point. The sink and both reference stacks
* are mirrored from it, so any corner moves them together.
xmp_ab_sw ab_top pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the source's switch
xmp_ab_feed ab_g7 vbp ab_top vdda sky130_fd_pr__pfet_01v8_lvt w=72 l=4.5 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; half the Ib source
xmp_ab_level vbn_ab ab_gate ab_g7 ab_g7 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; Mfp
xmn_ab_diode vbn_ab vbn_ab ab_src vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one sink finger of two
xr_ab ab_src vssa vssa sky130_fd_pr__res_high_po_0p35 l=30 ; as under each sink finger

* gate of the level device
* A quarter-size vfp stack fed from vbn sets it. Taken from vfp itself, the branch and the vfp
* stack would hold each other off at power-up and after power-down.
xmp_ag_m7 ag_mid ag_mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter M7 finger
xmp_ag_fp ab_gate ab_gate ag_mid ag_mid sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; quarter Mfp
xmn_ag_sink ab_gate vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a tenth of the vbn diode, 1 uA

* class-AB references
* Each stack holds one output finger under a copy of its control device at Ib/2, so the output
* stage runs at the replicas' density and its quiescent current is a device ratio times Ib.
xmn_fn_pull fn_top vbn_ab fn_src vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; Ib/2
xr_fn fn_src vssa vssa sky130_fd_pr__res_high_po_0p35 l=30
xmp_fn_diode fn_top fn_top vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; long, so vfn's drop moves it little
xmp_fn_feed vfn fn_top vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_fn_replica vfn vfn fn_mid vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; Mfn
xmn_fn_m6 fn_mid fn_mid vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; one M6 finger
xmp_fp_m7 vg7r vg7r vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one M7 finger, so vg7r is g7's quiescent level
xmp_fp_replica vfp vfp vg7r vg7r sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; Mfp
xmn_fp_sink vfp vbn_ab fp_src vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; Ib/2
xr_fp fp_src vssa vssa sky130_fd_pr__res_high_po_0p35 l=30

* VGS/R current
xmp_vgs_feed vgs_drain vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.8 uA
xmp_vgs_preset vgs_drain pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the loop high for a fast wake
xmn_vgs vgs_drain vgs_gate vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; deep weak inversion for a steep VGS
xc_vgs vgs_drain vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 fF, 75 deg of loop phase margin
xmn_vgs_follow follow_drain vgs_drain vgs_gate vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular Vt, off in power-down
xmn_vgs_clear vgs_gate pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the follower off in power-down
xr_vgs vgs_gate vssa vssa sky130_fd_pr__res_high_po w=0.35 l=390 ; 1.2 uA at tt
xmn_vgs_sw vgs_out pd_n follow_drain vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; power-down cut
xmp_vgs_diode vgs_out vgs_out vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1:1 into the reference
xmp_vgs_diode_lp vgs_out vgs_out vgs_lp_top vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; takes 60% of the VGS/R current in the low-power mode
xmp_vgs_lp_sw vgs_lp_top lp_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regular Vt, off at full power and in power-down

* trim reference, 150 units at 49 nA each
* One code is 2 Iu/gm1, so 49 nA gives about 0.51 mV with gm1 near 190 uS at tt
* In the low-power mode gm1 falls by 3.3 to 3.5, not 4, because the pair is in moderate inversion.
* The reference falls to 0.30 of its value (the PTAT share with vbp, the VGS/R share through
* xmp_vgs_diode_lp), so one code keeps its size within 5% at every corner.
xmp_trim_ptat trim_sum vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.4 l=1.5 ad=7.366 as=7.366 pd=51.38 ps=51.38 ; 5.7 uA at tt, the rising share
xmp_trim_vgs trim_sum vgs_out vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; 1.6 uA at tt, the falling share
xmn_trim_sw vbn_trim pd_n trim_sum vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 17 mV on slow_cold
xrow0 vbn_trim vssa rajamp_bias_unit_row
xrow1 vbn_trim vssa rajamp_bias_unit_row
xrow2 vbn_trim vssa rajamp_bias_unit_row
xrow3 vbn_trim vssa rajamp_bias_unit_row
xrow4 vbn_trim vssa rajamp_bias_unit_row
xrow5 vbn_trim vssa rajamp_bias_unit_row
xrow6 vbn_trim vssa rajamp_bias_unit_row
xrow7 vbn_trim vssa rajamp_bias_unit_row
xrow8 vbn_trim vssa rajamp_bias_unit_row
xrow9 vbn_trim vssa rajamp_bias_unit_row
xrow10 vbn_trim vssa rajamp_bias_unit_row
xrow11 vbn_trim vssa rajamp_bias_unit_row
xrow12 vbn_trim vssa rajamp_bias_unit_row
xrow13 vbn_trim vssa rajamp_bias_unit_row
xrow14 vbn_trim vssa rajamp_bias_unit_row

* wire estimates
cw_vbp vbp vssa 30f ; wire estimate, runs to the tail and M7
cw_vbn vbn vssa 10f ; wire estimate
cw_vbn_trim vbn_trim vssa 40f ; wire estimate, runs along the 63 units
cw_vg6r vg6r vssa 20f ; wire estimate
cw_vrz vrz vssa 15f ; wire estimate
cw_vfn vfn vssa 15f ; wire estimate
cw_vfp vfp vssa 15f ; wire estimate
cw_vbn_ab vbn_ab vssa 15f ; wire estimate
cw_vg7r vg7r vssa 15f ; wire estimate, runs to the g7 preset

.ends rajamp_bias
