* rajamp top level with stage 1's supply pins and two inner nets brought out

* A copy of the top level in analog/rajamp.spice, which tests/test_psrr_paths.py holds to it.
* Stage 1's vdda and vbp pins come out as vdda_stage1 and vbp_stage1, and the bias's vbp and the
* mirror's diode node a as ports of their own.
.subckt rajamp_split vdda vssa vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on vdda_stage1 vbp_stage1 vbp a

xbias vdda vssa pd_a pd_an vbp vbn vbn_trim vg6r vrz vfn vfp vbn_ab vg7r lp_an rajamp_bias
xswitches vdda vssa vddsw pd cal clk inp inn vcm inp_i inn_i vbp vbn vbn_trim vg6r vrz vrz_sw o1 g7 out vfn vfp vbn_ab vg7r pd_a pd_an latch_open sample_on detect lp_on lp_an rajamp_switches
xstage1 vdda_stage1 vssa vbp_stage1 inp_i inn_i o1 a rajamp_stage1
xstage2 vdda vddsw vssa vbp vbn_ab vfn vfp pd_a o1 g7 out vrz_sw rajamp_stage2
xtrimdac vdda vssa vbn_trim a o1 cal trim0 trim1 trim2 trim3 trim4 trim5 rajamp_trimdac

cw_o1 o1 vssa 25f
cw_a a vssa 10f
cw_out out vssa 30f
cw_g7 g7 vssa 10f

xsample detect sample_on vssa vssa vccd vccd sample_n sky130_fd_sc_hd__nand2_1
xlatch sample_n latch_open vssa vssa vccd vccd decision_n sky130_fd_sc_hd__dlxtp_1
xhold decision_n latch_open vssa vssa vccd vccd cmp_n sky130_fd_sc_hd__dlxtn_1

.ends rajamp_split
