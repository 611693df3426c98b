* noise test case, one or two devices of each block
* Case of tests/test_noise.py, with the nets of analog/rajamp.spice

.subckt rajamp_stage1 vdda vssa vbp inp_i inn_i o1 a
x0 cs inn_i a vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2
x1 o1 inp_i cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2
x2 vssa a a vssa sky130_fd_pr__nfet_01v8_lvt w=10.6 l=4
x3 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5
x4 cs vdda cs vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=2
.ends rajamp_stage1

.subckt rajamp_stage2 vdda vddsw vssa vbp vbn_ab vfn vfp pd_a o1 g7 out vrz_sw
x0 o1 vbn_ab sink_source vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=8
x1 sink_source vssa vssa sky130_fd_pr__res_high_po w=0.35 l=20
x2 g7 vfn o1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=4
x3 out o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1
.ends rajamp_stage2

.subckt rajamp_bias_pair d s
xm0 d d s s sky130_fd_pr__nfet_01v8 w=3 l=3
.ends rajamp_bias_pair

.subckt rajamp_bias vdda vssa vbp vbn vbn_ab
xmn_ab_diode vbn_ab vbn_ab ab_source vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=8
xr_ab ab_source vssa vssa sky130_fd_pr__res_high_po w=0.35 l=20
xmn_diode vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2
xrow0 vbn vssa rajamp_bias_pair
.ends rajamp_bias

.subckt rajamp_trimdac vdda vssa vbn_trim a o1
xu0_0 g0 vbn_trim vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=3
.ends rajamp_trimdac

.subckt rajamp_switches vdda vssa inp inp_i
xinpn inp vdda inp_i vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends rajamp_switches

.subckt rajamp vdda vssa inp inn out
xbias vdda vssa vbp vbn vbn_ab rajamp_bias
xswitches vdda vssa inp inp_i rajamp_switches
xstage1 vdda vssa vbp inp_i inn o1 a rajamp_stage1
xstage2 vdda vdda vssa vbp vbn_ab vfn vfp pd_a o1 g7 out vrz_sw rajamp_stage2
xtrimdac vdda vssa vbn a o1 rajamp_trimdac
.ends rajamp

vdda vdda 0 1.8
vin in 0 dc 0.9 ac 1
rin in inp 1k
xdut vdda 0 inp inn out rajamp
rfb out inn 1

.end
