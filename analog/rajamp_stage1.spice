* rajamp first stage

.subckt rajamp_stage1 vdda vssa vbp inp_i inn_i o1 a

* tail, 2.4 vbp units for 24 uA
* 24 uA in place of 15 raises gm1 by about 1.5, which lowers every noise source behind the pair,
* the mirror, the class-AB sink and the trim DAC, by that factor. Cc and the trim unit are scaled
* with it, so GB and the code step hold. At 1.62 V and 0 C the tail keeps about 0.11 V.
xm5a cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=23 l=1.5 ad=6.67 as=6.67 pd=46.58 ps=46.58
xm5b cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=23 l=1.5 ad=6.67 as=6.67 pd=46.58 ps=46.58
xm5c cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=23 l=1.5 ad=6.67 as=6.67 pd=46.58 ps=46.58
xm5d cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=23 l=1.5 ad=6.67 as=6.67 pd=46.58 ps=46.58
xm5e cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=23 l=1.5 ad=6.67 as=6.67 pd=46.58 ps=46.58

* input pair, n-well on vdda
* W/L = 131 a side holds VSG near 0.61 V at slow_cold with 24 uA, leaving cs 0.11 V for the tail.
* The well sits on vdda, not on cs, because the body effect then raises VSG at a low input,
* where the pair's drains sit near VGS6. With the well on cs, VSG at fast_hot is 0.33 V and
* the follower fails below 0.5 V. Its lowest input is set at fs, 1.62 V, 70 C, where the lvt
* PMOS threshold is lowest.
* L = 2.5 for the first stage's output resistance, which the gain into 2 kOhm needs, and 820 um2
* a side keeps the pair's flicker near 20 nV/rtHz. A wider pair gives the tail more headroom, but
* the input capacitance that it hangs on out then costs the 6 pF phase margin at fast_hot.
xm1a a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm1b a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm1c a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm1d a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm1e a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm1f a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm1g a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm1h a inn_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm2a o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm2b o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm2c o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm2d o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm2e o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm2f o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm2g o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xm2h o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58

* mirror load
* Four lvt fingers of 11/2.25 um a side, in weak inversion, so a sits about 80 mV below o1 and the
* pair keeps its drain headroom with the input at 0.35 V. The area is set by the pole at a, which
* must stay above 2.5 GB at fast_hot. At the same area a wide, short finger has the higher pole and
* the lower flicker, but L below 2.25 costs the gain into 2 kOhm.
xm3a a a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm3b a a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm3c a a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm3d a a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm4a o1 a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm4b o1 a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm4c o1 a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm4d o1 a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58

* row-end dummies
* Each shares the end diffusion of its row, which keeps the end fingers of the mirror, the pair
* and the tail away from the diffusion edge. LVS extracts them as devices. The gate is on the
* rail and both sides are on one node, so they carry no current.
xmd1a cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmd1b cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmd1c cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmd1d cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmd1e cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmd1f cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmd1g cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmd1h cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=41 l=2.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmd3a a vssa a vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd3b a vssa a vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd3c a vssa a vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd3d a vssa a vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=2.25 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd5a cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=23 l=1.5 ad=6.67 as=6.67 pd=46.58 ps=46.58

.ends rajamp_stage1
