Power-up of the bridge, its level shifters, the supply guard and the sequencer

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sequencer.inc

* POWER PATH
* Guard, the eleven shifters with their wire loads, and the bridge, whose
* contact stim reaches the electrode model through the bench's probe. The
* first six shifters drive the bridge and the other five the core, which is
* left out and loaded here by wire only.
.subckt power_path sa_in sc_in srh_in srl_in da_in dc_in in7 in8 in9 in10 in11 okl stim electrode vddl vdd
xguard vddl vdd 0 rst rstb okl supply_guard
cokl okl 0 20f

xls1 sa_in rst sa sab vddl vdd 0 level_shift
xls2 sc_in rst sc scb vddl vdd 0 level_shift
xls3 srh_in rst srh srhb vddl vdd 0 level_shift
xls4 srl_in rst srl srlb vddl vdd 0 level_shift
xls5 da_in rst da dab vddl vdd 0 level_shift
xls6 dc_in rst dc dcb vddl vdd 0 level_shift
cwsa sa 0 20f
cwsab sab 0 20f
cwsc sc 0 20f
cwscb scb 0 20f
cwsrh srh 0 20f
cwsrhb srhb 0 20f
cwsrl srl 0 20f
cwsrlb srlb 0 20f
cwda da 0 20f
cwdab dab 0 20f
cwdc dc 0 20f
cwdcb dcb 0 20f

xls7 in7 rst out7 outb7 vddl vdd 0 level_shift
xls8 in8 rst out8 outb8 vddl vdd 0 level_shift
xls9 in9 rst out9 outb9 vddl vdd 0 level_shift
xls10 in10 rst out10 outb10 vddl vdd 0 level_shift
xls11 in11 rst out11 outb11 vddl vdd 0 level_shift
cout7 out7 0 20f
coutb7 outb7 0 20f
cout8 out8 0 20f
coutb8 outb8 0 20f
cout9 out9 0 20f
coutb9 outb9 0 20f
cout10 out10 0 20f
coutb10 outb10 0 20f
cout11 out11 0 20f
coutb11 outb11 0 20f

xbridge src snk stim ret sa sab sc scb srh srhb srl srlb da dab dc dcb vdd 0 hbridge
csrc src 0 2p
csnk snk 0 2p
rseries electrode mid 1k
rtissue mid ret 10k
cdl mid ret 100n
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
xpath in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 okl stim stimp vddl vdd power_path
vprobe stim stimp 0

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
xctrl_seq rst_n_seq ok_seq code_seq code_seq code_seq code_seq code_seq sample_seq phase_seq enable_seq
+ b4_seq b3_seq b2_seq b1_seq b0_seq trk_seq trkb_seq phi1_seq phi2_seq pre_n_seq en_snk_seq en_src_seq
+ sa_seq sc_seq srh_seq srl_seq da_seq dc_seq ready_seq vddl_seq sequencer flop_start=1
xpath_seq sa_seq sc_seq srh_seq srl_seq da_seq dc_seq phi1_seq phi2_seq pre_n_seq en_snk_seq en_src_seq
+ ok_seq stim_seq stimp_seq vddl_seq vdd_seq power_path
vprobe_seq stim_seq stimp_seq 0

.control
set num_threads=1
save i(vdd) i(vprobe) i(vdd_seq) i(vprobe_seq)
tran 20n 200u 0 0.2u

* VDD CURRENT
* The guard's release switches every shifter on one edge, and that edge draws
* about 2 mA for 2 ns. A crowbar lasts, so the supply figure is the largest
* VDD current averaged over 100 ns, taken from the charge on a 20 ns grid,
* and the instantaneous peak is printed beside it.
let ivdd = -i(vdd)
let ivdd_seq = -i(vdd_seq)
let icontact = abs(i(vprobe))
let icontact_seq = abs(i(vprobe_seq))
meas tran vdd_instant_a max ivdd
meas tran vdd_instant_seq_a max ivdd_seq
meas tran contact_peak_a max icontact
meas tran contact_peak_seq_a max icontact_seq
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
let contact_peak_ua = contact_peak_a * 1e6
let vdd_idle_ua = vdd_idle_a * 1e6
echo "vdd_peak_ma = $&vdd_peak_ma"
echo "vdd_instant_ma = $&vdd_instant_ma"
echo "contact_peak_ua = $&contact_peak_ua"
echo "vdd_idle_ua = $&vdd_idle_ua"

* VDDL late, RST_N high, the sequencer's gates on the shifters
let vdd_peak_ma = $window_seq_ma
let vdd_instant_ma = vdd_instant_seq_a * 1e3
let contact_peak_ua = contact_peak_seq_a * 1e6
echo "vdd_peak_ma = $&vdd_peak_ma"
echo "vdd_instant_ma = $&vdd_instant_ma"
echo "contact_peak_ua = $&contact_peak_ua"
.endc

.end
