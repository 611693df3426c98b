* rajamp macro

.include rajamp_bias.spice
.include rajamp_switches.spice
.include rajamp_stage1.spice
.include rajamp_stage2.spice
.include rajamp_trimdac.spice

.subckt rajamp vdda vssa vccd inp inn out vcm pd clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp_n lp_on

xbias vdda vssa pd_a pd_an vbp vbn vbn_trim vg6r vrz vfn vfp vbn_ab vg7r lp_an rajamp_bias
xswitches vdda vssa vddsw pd cal clk inp inn vcm inp_i inn_i vbp vbn vbn_trim vg6r vrz vrz_sw o1 g7 out vfn vfp vbn_ab vg7r pd_a pd_an latch_open sample_on detect lp_on lp_an rajamp_switches
xstage1 vdda vssa vbp inp_i inn_i o1 a rajamp_stage1
xstage2 vdda vddsw vssa vbp vbn_ab vfn vfp pd_a o1 g7 out vrz_sw rajamp_stage2
xtrimdac vdda vssa vbn_trim a o1 cal trim0 trim1 trim2 trim3 trim4 trim5 rajamp_trimdac

* wires between blocks, estimated
* The drawn stages carry their own wiring; these nets run between cells.
cw_o1 o1 vssa 25f
cw_a a vssa 10f
cw_out out vssa 30f
cw_g7 g7 vssa 10f

* comparator sampling gate
* cal drives B, the lower NMOS, so a mid-rail out draws no current from vccd while cal is low
xsample detect sample_on vssa vssa vccd vccd sample_n sky130_fd_sc_hd__nand2_1

* decision latches
* The first is open from the end of each o1 preset to the strobe, so every clock period sees the
* same decision time. The second copies it while the first holds, so cmp_n changes only just after
* a strobe and stays still across the next rising edge, where the logic reads it.
xlatch sample_n latch_open vssa vssa vccd vccd decision_n sky130_fd_sc_hd__dlxtp_1
xhold decision_n latch_open vssa vssa vccd vccd cmp_n sky130_fd_sc_hd__dlxtn_1

.ends rajamp
