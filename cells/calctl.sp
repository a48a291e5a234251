* The build writes the SAR's d_cosim model into this file with the library's absolute path,
* because d_cosim opens a relative path from the run folder and expands no $ROOT in a model
* string. ROOT must name the project's root in every run, standalone ones included.
.include $ROOT/build/dzcal/dzcal_cosim.inc

* BRIDGE AND LOGIC MODELS
* The kit buffers restore every edge to rail to rail, so the input window sits around the
* middle of the lowest supply. Bridge outputs swing to the top of the supply range so that the
* first kit cell's PMOS is off at every VDD and that cell restores the level to VDD.
.model calctl_adc adc_bridge in_low=0.5 in_high=0.6 rise_delay=10p fall_delay=10p
.model calctl_dac dac_bridge out_low=0 out_high=1.32 out_undef=0.66 input_load=1f
+ t_rise=50p t_fall=50p

.subckt calctl VDD VSS CLK EN CMP B0N B1N B2N B3N B4N B5N CAL CALN TRST STROBE READY

* INPUT CELLS
xclk_buf clk_k CLK VDD VSS sg13g2_buf_1 ; smallest buffer, its only load is the bridge
xen_buf en_k EN VDD VSS sg13g2_buf_1 ; smallest buffer, its only load is the bridge
xcmp_buf cmp_k CMP VDD VSS sg13g2_buf_1 ; smallest buffer, light load on the SR latch

* LOGIC
* d_cosim hands both vectors over from their top bit down: din is {cmp, en, clk} and dout is
* {ready, strobe, trial_rst, cal, ~code[5], code[4:0]}.
aadc [cmp_k en_k clk_k] [cmp_d en_d clk_d] calctl_adc
asar [cmp_d en_d clk_d]
+ [ready_d strobe_d trst_d cal_d code5n_d code4_d code3_d code2_d code1_d code0_d] calctl_sar
adac [ready_d strobe_d trst_d cal_d code5n_d code4_d code3_d code2_d code1_d code0_d]
+ [ready_k strobe_k trst_k cal_k code5n_k code4_k code3_k code2_k code1_k code0_k] calctl_dac

* CODE TO DAC SWITCHES
xb5_buf B5N code5n_k VDD VSS sg13g2_buf_1 ; switch gates of one DAC bit, static after calibration
xb4_inv B4N code4_k VDD VSS sg13g2_inv_1 ; switch gates of one DAC bit, static after calibration
xb3_inv B3N code3_k VDD VSS sg13g2_inv_1 ; switch gates of one DAC bit, static after calibration
xb2_inv B2N code2_k VDD VSS sg13g2_inv_1 ; switch gates of one DAC bit, static after calibration
xb1_inv B1N code1_k VDD VSS sg13g2_inv_1 ; switch gates of one DAC bit, static after calibration
xb0_inv B0N code0_k VDD VSS sg13g2_inv_1 ; switch gates of one DAC bit, static after calibration

* CONTROL OUTPUTS
xcal_buf CAL cal_k VDD VSS sg13g2_buf_1 ; a few power-switch gates, no timing need
xcaln_inv CALN cal_k VDD VSS sg13g2_inv_1 ; a few power-switch gates, no timing need
xtrst_buf TRST trst_k VDD VSS sg13g2_buf_1 ; one reset switch, 62 ns to settle
xstrobe_buf STROBE strobe_k VDD VSS sg13g2_buf_2 ; clocks the StrongARM tail and precharge gates
xready_buf READY ready_k VDD VSS sg13g2_buf_1 ; pin driver, static after calibration

* WIRE LOADS
* About 50 um of route from the logic to the DAC, replica and comparator on every output.
xw_b5 B5N VSS cparasitic c=5f
xw_b4 B4N VSS cparasitic c=5f
xw_b3 B3N VSS cparasitic c=5f
xw_b2 B2N VSS cparasitic c=5f
xw_b1 B1N VSS cparasitic c=5f
xw_b0 B0N VSS cparasitic c=5f
xw_cal CAL VSS cparasitic c=5f
xw_caln CALN VSS cparasitic c=5f
xw_trst TRST VSS cparasitic c=5f
xw_strobe STROBE VSS cparasitic c=5f
xw_ready READY VSS cparasitic c=5f

.ends calctl
