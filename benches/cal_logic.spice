* rajamp calibration logic, co-simulated

.subckt rajamp_logic vccd vss clk rst_n pd cmp_n lp cal trim0 trim1 trim2 trim3 trim4 trim5 done lp_on

* Resolve inputs at one threshold
* in_low equals in_high so that a mid-rail cmp_n is read as 0 or 1, as a
* flip-flop resolves it. A band between two thresholds would hand the logic
* an unknown and break the search.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(pd vss) %vd(cmp_n vss) %vd(lp vss)
+ %vd(startup vss)] [clk_d rst_n_d pd_d cmp_n_d lp_d startup_d] logic_receiver
.model logic_receiver adc_bridge in_low={vccd/2} in_high={vccd/2}
+ rise_delay=100p fall_delay=100p

* Give a held reset an edge
* Icarus acts on a reset edge, not on its level, so a rst_n held low from
* time zero would leave every flop unknown. The logic sees rst_n released
* for the first nanosecond, with the clock idle, and then follows the pin.
vstartup startup vss pwl(0 {vccd} 1n {vccd} 1.1n 0)
areset [rst_n_d startup_d] rst_n_i reset_merge
.model reset_merge d_or rise_delay=10p fall_delay=10p

* Run the RTL in Icarus
* The vector trim leaves the simulator most significant bit first.
alogic [clk_d rst_n_i pd_d cmp_n_d lp_d]
+ [cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d lp_on_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/rajamp_cal.vvp"] delay=500p

* Drive the kit buffers
* The bridge gives 1 ns edges into buf_2, whose own edges reach the switches.
adrivers [cal_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d done_d lp_on_d]
+ [%vd(cal_i vss) %vd(trim0_i vss) %vd(trim1_i vss) %vd(trim2_i vss)
+ %vd(trim3_i vss) %vd(trim4_i vss) %vd(trim5_i vss) %vd(done_i vss) %vd(lp_on_i vss)]
+ logic_driver
.model logic_driver dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2}
+ t_rise=1n t_fall=1n

* Output buffers
xbuf_cal   cal_i   vss vss vccd vccd cal   sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_i vss vss vccd vccd trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_i vss vss vccd vccd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_i vss vss vccd vccd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_i vss vss vccd vccd trim3 sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_i vss vss vccd vccd trim4 sky130_fd_sc_hd__buf_2
xbuf_trim5 trim5_i vss vss vccd vccd trim5 sky130_fd_sc_hd__buf_2
xbuf_done  done_i  vss vss vccd vccd done  sky130_fd_sc_hd__buf_2
xbuf_lp_on lp_on_i vss vss vccd vccd lp_on sky130_fd_sc_hd__buf_2

.ends rajamp_logic
