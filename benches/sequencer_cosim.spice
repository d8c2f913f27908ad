* Sequencer in d_cosim

.subckt hcipuf_sequencer_cosim clk rst_n power_good start eval code0 code1 code2 code3
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ saen capture isolate stress rail_on
+ resp0 resp1 resp2 resp3 resp4 resp5 resp6 resp7 resp8 resp9 resp10 resp11 resp12 resp13 resp14 resp15
+ valid busy vdd vss

* Load the clock with a kit buffer
xclk clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_1

* Load each element output with a flop input, about 2 fF
cout0 out0 vss 2f
cout1 out1 vss 2f
cout2 out2 vss 2f
cout3 out3 vss 2f
cout4 out4 vss 2f
cout5 out5 vss 2f
cout6 out6 vss 2f
cout7 out7 vss 2f
cout8 out8 vss 2f
cout9 out9 vss 2f
cout10 out10 vss 2f
cout11 out11 vss 2f
cout12 out12 vss 2f
cout13 out13 vss 2f
cout14 out14 vss 2f
cout15 out15 vss 2f

* Convert the inputs to logic
aadc [clk_buffered rst_n power_good start eval code3 code2 code1 code0
+ out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0]
+ [clk_d rst_n_d power_good_d start_d eval_d code3_d code2_d code1_d code0_d
+ out15_d out14_d out13_d out12_d out11_d out10_d out9_d out8_d out7_d out6_d out5_d out4_d out3_d out2_d out1_d out0_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the RTL in Icarus
* Bus bits enter and leave most significant first. The delay stands for the
* clock-to-output time of the synthesised flops.
asequencer [clk_d rst_n_d power_good_d start_d eval_d code3_d code2_d code1_d code0_d
+ out15_d out14_d out13_d out12_d out11_d out10_d out9_d out8_d out7_d out6_d out5_d out4_d out3_d out2_d out1_d out0_d]
+ [saen_d capture_d isolate_d stress_d rail_on_d
+ resp15_d resp14_d resp13_d resp12_d resp11_d resp10_d resp9_d resp8_d
+ resp7_d resp6_d resp5_d resp4_d resp3_d resp2_d resp1_d resp0_d valid_d busy_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/cosim/hcipuf_sequencer.vvp"]

* Drive the controls through kit buffers
adac_ctl [saen_d capture_d isolate_d stress_d rail_on_d]
+ [saen_a capture_a isolate_a stress_a rail_on_a] sequencer_dac
xsaen saen_a vss vss vdd vdd saen sky130_fd_sc_hd__buf_2
xcapture capture_a vss vss vdd vdd capture sky130_fd_sc_hd__buf_2
xisolate isolate_a vss vss vdd vdd isolate sky130_fd_sc_hd__buf_2
xstress stress_a vss vss vdd vdd stress sky130_fd_sc_hd__buf_2
xrail_on rail_on_a vss vss vdd vdd rail_on sky130_fd_sc_hd__buf_2

* Drive the response
adac_resp [resp0_d resp1_d resp2_d resp3_d resp4_d resp5_d resp6_d resp7_d
+ resp8_d resp9_d resp10_d resp11_d resp12_d resp13_d resp14_d resp15_d valid_d busy_d]
+ [resp0 resp1 resp2 resp3 resp4 resp5 resp6 resp7
+ resp8 resp9 resp10 resp11 resp12 resp13 resp14 resp15 valid busy] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends hcipuf_sequencer_cosim
