* rajamp second stage

.subckt rajamp_stage2 vddsw vssa vbp o1 out vrz_sw

* M6, 20 lvt fingers near gm/Id = 15, gm6 about 1.3 mS at 100 uA
* lvt puts o1 about 80 mV lower than a regular device, which the pair needs at a low input.
* rajamp_bias replicates one finger at 5 uA, so change the finger there too
xm6_1 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_2 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_3 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_4 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_5 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_6 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_7 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_8 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_9 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_10 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_11 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_12 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_13 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_14 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_15 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_16 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_17 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_18 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_19 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm6_20 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78

* M7 load, ten vbp units for 100 uA, on the switched supply
* L = 1.5 for output resistance; a longer L would slow the recharge of vbp on wake
xm7_1 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7_2 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7_3 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7_4 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7_5 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7_6 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7_7 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7_8 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7_9 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7_10 out vbp vddsw vddsw sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* nulling resistor
* Triode lvt device, its gate a stacked diode above the replica, so Rz tracks 1/gm6
* Sized for Rz = (Cc + C_II)/(Cc gm6), about 2.4 kOhm with gm6 near 1.6 mS and C_II near 5.5 pF
xmz z vrz_sw o1 vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Miller capacitor, about 2 pF, bottom plate (c1) on out
xcc z out sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends rajamp_stage2
