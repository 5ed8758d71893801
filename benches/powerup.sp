Power-up of the contact matrix, its level shifters, the supply guard and the sequencer

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sequencer.inc
.include ../spice/contact_matrix.spice
.include contacts.inc

* POWER PATH
* Guard, the 29 shifters with their wire loads, and the contact matrix, whose
* contacts reach their electrodes through probes. Seven shifters carry the
* fast controls and 17 the masks into the matrix, and the other five drive
* the holds and the core, which are left out and loaded here by wire only.
.subckt power_path sa_in sc_in srh_in srl_in da_in dc_in dis_in st0_in st1_in st2_in st3_in st4_in st5_in st6_in st7_in rt0_in rt1_in rt2_in rt3_in rt4_in rt5_in rt6_in rt7_in rt8_in
+ in_phi1 in_phi2 in_pre in_en_snk in_en_src okl vddl vdd
xguard vddl vdd 0 rst rstb okl supply_guard
cokl okl 0 20f

xls_sa sa_in rst sa sab vddl vdd 0 level_shift
xls_sc sc_in rst sc scb vddl vdd 0 level_shift
xls_srh srh_in rst srh srhb vddl vdd 0 level_shift
xls_srl srl_in rst srl srlb vddl vdd 0 level_shift
xls_da da_in rst da dab vddl vdd 0 level_shift
xls_dc dc_in rst dc dcb vddl vdd 0 level_shift
xls_dis dis_in rst dis disb vddl vdd 0 level_shift
xls_st0 st0_in rst st0 stb0 vddl vdd 0 level_shift
xls_st1 st1_in rst st1 stb1 vddl vdd 0 level_shift
xls_st2 st2_in rst st2 stb2 vddl vdd 0 level_shift
xls_st3 st3_in rst st3 stb3 vddl vdd 0 level_shift
xls_st4 st4_in rst st4 stb4 vddl vdd 0 level_shift
xls_st5 st5_in rst st5 stb5 vddl vdd 0 level_shift
xls_st6 st6_in rst st6 stb6 vddl vdd 0 level_shift
xls_st7 st7_in rst st7 stb7 vddl vdd 0 level_shift
xls_rt0 rt0_in rst rt0 rtb0 vddl vdd 0 level_shift
xls_rt1 rt1_in rst rt1 rtb1 vddl vdd 0 level_shift
xls_rt2 rt2_in rst rt2 rtb2 vddl vdd 0 level_shift
xls_rt3 rt3_in rst rt3 rtb3 vddl vdd 0 level_shift
xls_rt4 rt4_in rst rt4 rtb4 vddl vdd 0 level_shift
xls_rt5 rt5_in rst rt5 rtb5 vddl vdd 0 level_shift
xls_rt6 rt6_in rst rt6 rtb6 vddl vdd 0 level_shift
xls_rt7 rt7_in rst rt7 rtb7 vddl vdd 0 level_shift
xls_rt8 rt8_in rst rt8 rtb8 vddl vdd 0 level_shift
cw_sa sa 0 20f
cw_sab sab 0 20f
cw_sc sc 0 20f
cw_scb scb 0 20f
cw_srh srh 0 20f
cw_srhb srhb 0 20f
cw_srl srl 0 20f
cw_srlb srlb 0 20f
cw_da da 0 20f
cw_dab dab 0 20f
cw_dc dc 0 20f
cw_dcb dcb 0 20f
cw_dis dis 0 20f
cw_disb disb 0 20f
cw_st0 st0 0 20f
cw_stb0 stb0 0 20f
cw_st1 st1 0 20f
cw_stb1 stb1 0 20f
cw_st2 st2 0 20f
cw_stb2 stb2 0 20f
cw_st3 st3 0 20f
cw_stb3 stb3 0 20f
cw_st4 st4 0 20f
cw_stb4 stb4 0 20f
cw_st5 st5 0 20f
cw_stb5 stb5 0 20f
cw_st6 st6 0 20f
cw_stb6 stb6 0 20f
cw_st7 st7 0 20f
cw_stb7 stb7 0 20f
cw_rt0 rt0 0 20f
cw_rtb0 rtb0 0 20f
cw_rt1 rt1 0 20f
cw_rtb1 rtb1 0 20f
cw_rt2 rt2 0 20f
cw_rtb2 rtb2 0 20f
cw_rt3 rt3 0 20f
cw_rtb3 rtb3 0 20f
cw_rt4 rt4 0 20f
cw_rtb4 rtb4 0 20f
cw_rt5 rt5 0 20f
cw_rtb5 rtb5 0 20f
cw_rt6 rt6 0 20f
cw_rtb6 rtb6 0 20f
cw_rt7 rt7 0 20f
cw_rtb7 rtb7 0 20f
cw_rt8 rt8 0 20f
cw_rtb8 rtb8 0 20f

xls_core1 in_phi1 rst core1 coreb1 vddl vdd 0 level_shift
xls_core2 in_phi2 rst core2 coreb2 vddl vdd 0 level_shift
xls_core3 in_pre rst core3 coreb3 vddl vdd 0 level_shift
xls_core4 in_en_snk rst core4 coreb4 vddl vdd 0 level_shift
xls_core5 in_en_src rst core5 coreb5 vddl vdd 0 level_shift
cw_core1 core1 0 20f
cw_coreb1 coreb1 0 20f
cw_core2 core2 0 20f
cw_coreb2 coreb2 0 20f
cw_core3 core3 0 20f
cw_coreb3 coreb3 0 20f
cw_core4 core4 0 20f
cw_coreb4 coreb4 0 20f
cw_core5 core5 0 20f
cw_coreb5 coreb5 0 20f

xmatrix src snk e0 e1 e2 e3 e4 e5 e6 e7 case sa sab sc scb srh srhb srl srlb da dab dc dcb dis disb
+ st0 st1 st2 st3 st4 st5 st6 st7 stb0 stb1 stb2 stb3 stb4 stb5 stb6 stb7
+ rtb0 rtb1 rtb2 rtb3 rtb4 rtb5 rtb6 rtb7 rtb8 vdd 0 contact_matrix
csrc src 0 2p
csnk snk 0 2p
xe0 e0 tissue electrode
xe1 e1 tissue electrode
xe2 e2 tissue electrode
xe3 e3 tissue electrode
xe4 e4 tissue electrode
xe5 e5 tissue electrode
xe6 e6 tissue electrode
xe7 e7 tissue electrode
vcase case tissue 0
.ends power_path

* SUPPLIES
* VDD rises first, VDDL follows 100 us later.
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 100u 0 110u {vddl})
vdd_seq vdd_seq 0 pwl(0 0 10u {vdd})
vddl_seq vddl_seq 0 pwl(0 0 100u 0 110u {vddl})

* LOGIC INPUTS HELD LOW
* Every logic input is held low by the 1.8 V logic.
vlogic lin 0 0
rin1 lin in1 1k
rin2 lin in2 1k
rin3 lin in3 1k
rin4 lin in4 1k
rin5 lin in5 1k
rin6 lin in6 1k
rin7 lin in7 1k
rin8 lin in8 1k
rin9 lin in9 1k
rin10 lin in10 1k
rin11 lin in11 1k
rin12 lin in12 1k
rin13 lin in13 1k
rin14 lin in14 1k
rin15 lin in15 1k
rin16 lin in16 1k
rin17 lin in17 1k
rin18 lin in18 1k
rin19 lin in19 1k
rin20 lin in20 1k
rin21 lin in21 1k
rin22 lin in22 1k
rin23 lin in23 1k
rin24 lin in24 1k
rin25 lin in25 1k
rin26 lin in26 1k
rin27 lin in27 1k
rin28 lin in28 1k
rin29 lin in29 1k
xpath in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17
+ in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 okl vddl vdd power_path

* RST_N HIGH THROUGH THE RAMP
* A second path is driven by the sequencer's gates with RST_N tied to VDDL,
* so that only the supply guard's release holds the logic in reset. Every
* flip-flop of the sequencer starts at 1.
vpins pins_low 0 0
rpin_rst vddl_seq rst_n_seq 1k
rpin_sample pins_low sample_seq 1k
rpin_phase pins_low phase_seq 1k
rpin_enable pins_low enable_seq 1k
rpin_code pins_low code_seq 1k
rpin_mask pins_low mask_seq 1k
rpin_busy pins_low busy_seq 1k
xctrl_seq rst_n_seq ok_seq code_seq code_seq code_seq code_seq code_seq sample_seq phase_seq enable_seq
+ mask_seq mask_seq mask_seq mask_seq mask_seq mask_seq mask_seq mask_seq
+ mask_seq mask_seq mask_seq mask_seq mask_seq mask_seq mask_seq mask_seq mask_seq busy_seq 0 0
+ b4_seq b3_seq b2_seq b1_seq b0_seq trk_seq trkb_seq phi1_seq phi2_seq pre_n_seq en_snk_seq en_src_seq
+ sa_seq sc_seq srh_seq srl_seq da_seq dc_seq dis_seq
+ st7_seq st6_seq st5_seq st4_seq st3_seq st2_seq st1_seq st0_seq
+ rt8_seq rt7_seq rt6_seq rt5_seq rt4_seq rt3_seq rt2_seq rt1_seq rt0_seq
+ ready_seq busy_out_seq error_seq compliance_seq vddl_seq sequencer flop_start=1
xpath_seq sa_seq sc_seq srh_seq srl_seq da_seq dc_seq dis_seq
+ st0_seq st1_seq st2_seq st3_seq st4_seq st5_seq st6_seq st7_seq
+ rt0_seq rt1_seq rt2_seq rt3_seq rt4_seq rt5_seq rt6_seq rt7_seq rt8_seq
+ phi1_seq phi2_seq pre_n_seq en_snk_seq en_src_seq ok_seq vddl_seq vdd_seq power_path

.control
set num_threads=1
save i(vdd) i(vdd_seq)
* each contact
save i(v.xpath.xe0.vsense) i(v.xpath.xe1.vsense) i(v.xpath.xe2.vsense) i(v.xpath.xe3.vsense) i(v.xpath.xe4.vsense) i(v.xpath.xe5.vsense) i(v.xpath.xe6.vsense) i(v.xpath.xe7.vsense) i(v.xpath.vcase) i(v.xpath_seq.xe0.vsense) i(v.xpath_seq.xe1.vsense) i(v.xpath_seq.xe2.vsense) i(v.xpath_seq.xe3.vsense) i(v.xpath_seq.xe4.vsense) i(v.xpath_seq.xe5.vsense) i(v.xpath_seq.xe6.vsense) i(v.xpath_seq.xe7.vsense) i(v.xpath_seq.vcase)
tran 20n 200u 0 0.2u

* VDD CURRENT
* The guard's release switches every shifter on one edge, and that edge draws
* about 2 mA for 2 ns. A crowbar lasts, so the supply figure is the largest
* VDD current averaged over 100 ns, taken from the charge on a 20 ns grid,
* and the instantaneous peak is printed beside it.
let ivdd = -i(vdd)
let ivdd_seq = -i(vdd_seq)
meas tran vdd_instant_a max ivdd
meas tran vdd_instant_seq_a max ivdd_seq
meas tran vdd_idle_a avg ivdd from=180u to=200u
let qvdd = integ(ivdd)
let qvdd_seq = integ(ivdd_seq)
linearize qvdd qvdd_seq
let points = length(qvdd)
let window_ma = 1e3*vecmax((qvdd[5,points-1] - qvdd[0,points-6])/100n)
let window_seq_ma = 1e3*vecmax((qvdd_seq[5,points-1] - qvdd_seq[0,points-6])/100n)
set window_ma = "$&window_ma"
set window_seq_ma = "$&window_seq_ma"
setplot tran1

* VDDL late, logic inputs held low
let vdd_peak_ma = $window_ma
let vdd_instant_ma = vdd_instant_a * 1e3
let vdd_idle_ua = vdd_idle_a * 1e6
echo "vdd_peak_ma = $&vdd_peak_ma"
echo "vdd_instant_ma = $&vdd_instant_ma"
echo "vdd_idle_ua = $&vdd_idle_ua"
let icontact = 1e6*abs(i(v.xpath.xe0.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath.xe1.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath.xe2.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath.xe3.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath.xe4.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath.xe5.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath.xe6.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath.xe7.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath.vcase))
meas tran contact_peak_ua max icontact

* VDDL late, RST_N high, the sequencer's gates on the shifters
let vdd_peak_ma = $window_seq_ma
let vdd_instant_ma = vdd_instant_seq_a * 1e3
echo "vdd_peak_ma = $&vdd_peak_ma"
echo "vdd_instant_ma = $&vdd_instant_ma"
let icontact = 1e6*abs(i(v.xpath_seq.xe0.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath_seq.xe1.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath_seq.xe2.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath_seq.xe3.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath_seq.xe4.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath_seq.xe5.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath_seq.xe6.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath_seq.xe7.vsense))
meas tran contact_peak_ua max icontact
let icontact = 1e6*abs(i(v.xpath_seq.vcase))
meas tran contact_peak_ua max icontact
.endc

.end
