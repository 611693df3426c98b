* rajamp first stage

.subckt rajamp_stage1 vdda vssa vbp inp_i inn_i o1 a

* tail, one and a half vbp units for 15 uA
* vbp units are W/L = 32, so Vdsat stays near 0.1 V at slow_cold, which the 0.9 V common mode
* needs at 1.62 V. 15 uA holds GB above 5 MHz at slow_cold, where the bias current is lowest.
xm5a cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm5b cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm5c cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pair, n-well on vdda
* W/L = 132 a side holds VSG near 0.59 V at slow_cold, leaving cs 0.13 V for the tail.
* The well sits on vdda, not on cs, because the body effect then raises VSG at a low input,
* where the pair's drains sit near VGS6. With the well on cs, VSG at fast_hot is 0.33 V and
* the follower fails below 0.5 V. Its lowest input is about 0.31 V at fs, 1.62 V, 70 C,
* where the lvt PMOS threshold is lowest.
* L = 2 for stage gain, and 530 um2 a side keeps the pair's flicker low.
xm1a a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm1b a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm1c a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm1d a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm1e a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm1f a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm1g a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm1h a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm2a o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm2b o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm2c o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm2d o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm2e o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm2f o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm2g o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm2h o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58

* mirror load
* lvt and W/L = 5.3 a side keep a near VGS6, about 25 mV below it, so the pair keeps its
* drain headroom with the input at 0.35 V. L = 4 for output resistance, which the gain into
* 2 kOhm needs, and the pole stays above 3 GB.
xm3a a a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xm3b a a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xm4a o1 a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xm4b o1 a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78

* row-end dummies
* Each shares the end diffusion of its row, which keeps the end fingers of the mirror, the pair
* and the tail away from the diffusion edge. LVS extracts them as devices. The gate is on the
* rail and both sides are on one node, so they carry no current.
xmd1a cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmd1b cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmd1c cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmd1d cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmd3a a vssa a vssa sky130_fd_pr__nfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmd3b a vssa a vssa sky130_fd_pr__nfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmd3c a vssa a vssa sky130_fd_pr__nfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmd3d a vssa a vssa sky130_fd_pr__nfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmd5a cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends rajamp_stage1
