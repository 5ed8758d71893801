* stim_ctrl as its synthesised gates, its outputs through sky130_fd_sc_hd buffers on VDDL
* The gates run in the XSPICE event simulator, which backs up with every
* rejected analog step. Icarus through d_cosim cannot go back in time, and
* ngspice advances it before the step is accepted.
.include ../build/logic/stim_ctrl.spice

.subckt sequencer rst_n supply_ok c4 c3 c2 c1 c0 sample phase enable stim7 stim6 stim5 stim4 stim3
+ stim2 stim1 stim0 ret8 ret7 ret6 ret5 ret4 ret3 ret2 ret1 ret0 busy_in comp_snk comp_src b4 b3 b2
+ b1 b0 trk trkb phi1 phi2 pre_n en_snk en_src sa sc srh srl da dc dis ston7 ston6 ston5 ston4 ston3
+ ston2 ston1 ston0 reton8 reton7 reton6 reton5 reton4 reton3 reton2 reton1 reton0 ready busy_out
+ error compliance vddl params: flop_start=0
* One threshold, so that a pin never reads unknown: x to 1 would count as a
* second rising edge in the RTL.
.model to_logic adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
.model to_analog dac_bridge(out_low=0 out_high={vddl} t_rise=2n t_fall=2n)
* CLOCK
* The 10 MHz clock reaches only the sequencer model, so it is made in the
* event domain. An analog clock edge would only add 40 breakpoints a us.
Vclock_control clock_control 0 0
Aclock clock_control d_clk clock_10mhz
.model clock_10mhz d_osc cntl_array=[-1 1] freq_array=[10Meg 10Meg] init_phase=0

Ain [rst_n supply_ok c4 c3 c2 c1 c0 sample phase enable stim7 stim6 stim5 stim4 stim3 stim2 stim1
+ stim0 ret8 ret7 ret6 ret5 ret4 ret3 ret2 ret1 ret0 busy_in comp_snk comp_src]
+ [d_rst d_supply_ok d_c4 d_c3 d_c2 d_c1 d_c0 d_sample d_phase d_enable d_stim7 d_stim6 d_stim5
+ d_stim4 d_stim3 d_stim2 d_stim1 d_stim0 d_ret8 d_ret7 d_ret6 d_ret5 d_ret4 d_ret3 d_ret2 d_ret1
+ d_ret0 d_busy_in d_comp_snk d_comp_src] to_logic
Xctrl d_clk d_rst d_supply_ok d_c0 d_c1 d_c2 d_c3 d_c4 d_sample d_phase d_enable d_b0 d_b1 d_b2 d_b3
+ d_b4 d_trk d_phi1 d_phi2 d_pre_n d_en_snk d_en_src d_sa d_sc d_srh d_srl d_da d_dc d_ready d_stim0
+ d_stim1 d_stim2 d_stim3 d_stim4 d_stim5 d_stim6 d_stim7 d_ret0 d_ret1 d_ret2 d_ret3 d_ret4 d_ret5
+ d_ret6 d_ret7 d_ret8 d_busy_in d_ston0 d_ston1 d_ston2 d_ston3 d_ston4 d_ston5 d_ston6 d_ston7
+ d_reton0 d_reton1 d_reton2 d_reton3 d_reton4 d_reton5 d_reton6 d_reton7 d_reton8 d_dis d_busy_out
+ d_error d_comp_snk d_comp_src d_compliance stim_ctrl flop_start={flop_start}
Aout [d_b4 d_b3 d_b2 d_b1 d_b0 d_trk d_phi1 d_phi2 d_pre_n d_en_snk d_en_src d_sa d_sc d_srh d_srl
+ d_da d_dc d_ready d_ston7 d_ston6 d_ston5 d_ston4 d_ston3 d_ston2 d_ston1 d_ston0 d_reton8
+ d_reton7 d_reton6 d_reton5 d_reton4 d_reton3 d_reton2 d_reton1 d_reton0 d_dis d_busy_out d_error
+ d_compliance]
+ [l_b4 l_b3 l_b2 l_b1 l_b0 l_trk l_phi1 l_phi2 l_pre_n l_en_snk l_en_src l_sa l_sc l_srh l_srl l_da
+ l_dc l_ready l_ston7 l_ston6 l_ston5 l_ston4 l_ston3 l_ston2 l_ston1 l_ston0 l_reton8 l_reton7
+ l_reton6 l_reton5 l_reton4 l_reton3 l_reton2 l_reton1 l_reton0 l_dis l_busy_out l_error
+ l_compliance]
+ to_analog
Xbuf_b4 l_b4 0 0 vddl vddl b4 sky130_fd_sc_hd__buf_2
Xbuf_b3 l_b3 0 0 vddl vddl b3 sky130_fd_sc_hd__buf_2
Xbuf_b2 l_b2 0 0 vddl vddl b2 sky130_fd_sc_hd__buf_2
Xbuf_b1 l_b1 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_2
Xbuf_b0 l_b0 0 0 vddl vddl b0 sky130_fd_sc_hd__buf_2
Xbuf_trk l_trk 0 0 vddl vddl trk sky130_fd_sc_hd__buf_2
Xinv_trk trk 0 0 vddl vddl trkb sky130_fd_sc_hd__inv_2
Xbuf_phi1 l_phi1 0 0 vddl vddl phi1 sky130_fd_sc_hd__buf_2
Xbuf_phi2 l_phi2 0 0 vddl vddl phi2 sky130_fd_sc_hd__buf_2
Xbuf_pre l_pre_n 0 0 vddl vddl pre_n sky130_fd_sc_hd__buf_2
Xbuf_en_snk l_en_snk 0 0 vddl vddl en_snk sky130_fd_sc_hd__buf_2
Xbuf_en_src l_en_src 0 0 vddl vddl en_src sky130_fd_sc_hd__buf_2
Xbuf_sa l_sa 0 0 vddl vddl sa sky130_fd_sc_hd__buf_2
Xbuf_sc l_sc 0 0 vddl vddl sc sky130_fd_sc_hd__buf_2
Xbuf_srh l_srh 0 0 vddl vddl srh sky130_fd_sc_hd__buf_2
Xbuf_srl l_srl 0 0 vddl vddl srl sky130_fd_sc_hd__buf_2
Xbuf_da l_da 0 0 vddl vddl da sky130_fd_sc_hd__buf_2
Xbuf_dc l_dc 0 0 vddl vddl dc sky130_fd_sc_hd__buf_2
Xbuf_ready l_ready 0 0 vddl vddl ready sky130_fd_sc_hd__buf_2
Xbuf_ston7 l_ston7 0 0 vddl vddl ston7 sky130_fd_sc_hd__buf_2
Xbuf_ston6 l_ston6 0 0 vddl vddl ston6 sky130_fd_sc_hd__buf_2
Xbuf_ston5 l_ston5 0 0 vddl vddl ston5 sky130_fd_sc_hd__buf_2
Xbuf_ston4 l_ston4 0 0 vddl vddl ston4 sky130_fd_sc_hd__buf_2
Xbuf_ston3 l_ston3 0 0 vddl vddl ston3 sky130_fd_sc_hd__buf_2
Xbuf_ston2 l_ston2 0 0 vddl vddl ston2 sky130_fd_sc_hd__buf_2
Xbuf_ston1 l_ston1 0 0 vddl vddl ston1 sky130_fd_sc_hd__buf_2
Xbuf_ston0 l_ston0 0 0 vddl vddl ston0 sky130_fd_sc_hd__buf_2
Xbuf_reton8 l_reton8 0 0 vddl vddl reton8 sky130_fd_sc_hd__buf_2
Xbuf_reton7 l_reton7 0 0 vddl vddl reton7 sky130_fd_sc_hd__buf_2
Xbuf_reton6 l_reton6 0 0 vddl vddl reton6 sky130_fd_sc_hd__buf_2
Xbuf_reton5 l_reton5 0 0 vddl vddl reton5 sky130_fd_sc_hd__buf_2
Xbuf_reton4 l_reton4 0 0 vddl vddl reton4 sky130_fd_sc_hd__buf_2
Xbuf_reton3 l_reton3 0 0 vddl vddl reton3 sky130_fd_sc_hd__buf_2
Xbuf_reton2 l_reton2 0 0 vddl vddl reton2 sky130_fd_sc_hd__buf_2
Xbuf_reton1 l_reton1 0 0 vddl vddl reton1 sky130_fd_sc_hd__buf_2
Xbuf_reton0 l_reton0 0 0 vddl vddl reton0 sky130_fd_sc_hd__buf_2
Xbuf_dis l_dis 0 0 vddl vddl dis sky130_fd_sc_hd__buf_2
Xbuf_busy_out l_busy_out 0 0 vddl vddl busy_out sky130_fd_sc_hd__buf_2
Xbuf_error l_error 0 0 vddl vddl error sky130_fd_sc_hd__buf_2
Xbuf_compliance l_compliance 0 0 vddl vddl compliance sky130_fd_sc_hd__buf_2
.ends sequencer

* bench source impedance of a 1.8 V pin
.subckt pin_drive source pin
R1 source pin 1k
C1 pin 0 10f
.ends pin_drive
