* rajamp second stage, class-AB

.subckt rajamp_stage2 vdda vddsw vssa vbp vbn_ab vfn vfp pd_a o1 g7 out vrz_sw

* M6, 18 lvt fingers at Ib/2 each, 78 uA quiescent at tt
* lvt puts o1 about 80 mV lower than a regular device, which the pair needs at a low input.
* rajamp_bias replicates one finger in vg6r and in vfn, so change the finger there too
xm6_1 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_2 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_3 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_4 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_5 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_6 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_7 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_8 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_9 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_10 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_11 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_12 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_13 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_14 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_15 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_16 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_17 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm6_18 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* M7, 18 lvt fingers driven from g7, on the switched supply
* L = 1 because at L = 0.5 the drain's pull on the current moves the quiescent point with the
* supply and costs 6 dB of gain. The gate then holds the pole at g7 near GB.
* rajamp_bias replicates one finger in vfp
xm7_1 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_2 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_3 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_4 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_5 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_6 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_7 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_8 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_9 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_10 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_11 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_12 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_13 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_14 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_15 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_16 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_17 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_18 out g7 vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* floating class-AB control between g7 and o1
* Each device carries Ib/2 at quiescence, as its copy in rajamp_bias does. Only Mfp's source holds
* g7, so gms,fp/C_g7 is the pole there. Mfp's well is on its source to keep the body effect out
* of the 1.62 V stack, and Mfn is long because its drain swings with the supply.
xmfn_1 g7 vfn o1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfn_2 g7 vfn o1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfn_3 g7 vfn o1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfn_4 g7 vfn o1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfp_1 o1 vfp g7 g7 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfp_2 o1 vfp g7 g7 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfp_3 o1 vfp g7 g7 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfp_4 o1 vfp g7 g7 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Ib source from vdda with its own switch
* On vdda, not vddsw, because the header's drop grows with the load current and would move Ib.
* L = 4.5, because g7 follows o1 and this source's conductance loads the first stage.
xib_sw ib_mid pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular Vt, off in power-down
* six fingers of a vbp unit's W/L, 8.2 uA at tt
xib_1 g7 vbp ib_mid vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xib_2 g7 vbp ib_mid vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xib_3 g7 vbp ib_mid vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xib_4 g7 vbp ib_mid vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xib_5 g7 vbp ib_mid vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xib_6 g7 vbp ib_mid vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Ib sink on o1, degenerated
* Its noise current goes straight into o1, so each finger has about 0.13 V of res_high_po under
* it, which cuts the flicker of the sink by (1 + gm R). rajamp_bias degenerates the sink's
* reference diode and the two stacks on vbn_ab with the same resistor, so the ratios hold.
xsink_1 o1 vbn_ab sink_src vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_2 o1 vbn_ab sink_src vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsink_1 sink_src vssa vssa sky130_fd_pr__res_high_po_0p35 l=30
xrsink_2 sink_src vssa vssa sky130_fd_pr__res_high_po_0p35 l=30

* nulling resistor
* Triode lvt device, its gate a stacked diode above the replica, so Rz tracks 1/gm6. Rz sits
* above (Cc + C_II)/(Cc (gm6 + gm7)), because M7's share of the output transconductance is gone
* above the pole at g7, and the zero lies in the left half-plane above GB.
* o1 rises about 0.1 V when M6 sinks the current of a 2 kOhm load, and Mz then loses gate drive.
* With the 24 uA tail, gm1 Rz at 0.4 V held the loop gain near 1 up to 40 MHz, and the loaded
* follower rang (13 deg at tt with Mz 3/0.5 um under a 0.42/1 um diode). The stack diode is now
* 0.42/2 um, for more gate drive, and Mz narrower for the same Rz at 0.9 V.
xmz z vrz_sw o1 vssa sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Miller capacitor, about 3.5 pF, bottom plate (c1) on out
* It scales with gm1, so GB holds.
xcc z out sky130_fd_pr__cap_mim_m3_1 w=42 l=42

.ends rajamp_stage2
