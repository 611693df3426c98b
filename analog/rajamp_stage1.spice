* rajamp first stage

.subckt rajamp_stage1 vdda vssa vbp inp_i inn_i o1 a

* tail, one and a half vbp units for 15 uA
* vbp units are W/L = 32, so Vdsat stays near 0.1 V at slow_cold, which the 0.9 V common mode
* needs at 1.62 V. 15 uA holds GB above 5 MHz at slow_cold, where the bias current is lowest.
xm5a cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm5b cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm5c cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pair, n-well on vdda
* W/L = 133 a side holds VSG near 0.58 V at slow_cold, leaving cs 0.14 V for the tail.
* The well sits on vdda, not on cs, because the body effect then raises VSG at a low input, where
* the pair's drains must stay above VGS6. With the well on cs, VSG at fast_hot is 0.33 V and
* the follower fails below 0.5 V.
* L = 1.5 for stage gain, and 300 um2 a side keeps the pair's flicker low.
xm1a a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1b a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1c a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1d a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1e a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1f a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1g a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1h a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2a o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2b o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2c o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2d o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2e o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2f o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2g o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2h o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* mirror load
* L = 2 keeps the mirror pole above 4 GB. a sits about 50 mV above VGS6, a systematic
* offset near 1 mV that the trim absorbs.
xm3a a a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b a a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4a o1 a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b o1 a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_cs cs vssa 10f
cw_a a vssa 10f
cw_o1 o1 vssa 15f

.ends rajamp_stage1
