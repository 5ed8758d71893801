* Sink and source output current noise at full scale, contact at mid-swing

.include loops.inc

* HELD VOLTAGES, FULL SCALE
* The hold switches are open, so the held node carries only the kT/C noise
* sampled from the DAC, which is added outside this deck. The resistors that
* set the held voltages are noiseless to avoid counting it twice.
Vheldn heldn 0 0.31 ac 1
Rheldn heldn vhn 10k noisy=0
xchn vhn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Vheldp heldp 0 {vdd-0.31} ac 1
Rheldp heldp vhp 10k noisy=0
xchp vhp vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* CONTACT
* Each contact current is copied to a node at 1 V/A, so the noise output
* of .noise is the short-circuit current noise into the contact, in A.
Vcontactn contactn 0 {vdd/2}
Vcontactp contactp 0 {vdd/2}
Hsink sink_current 0 vcontactn 1
Hsource source_current 0 vcontactp 1

* The direct Newton solve of the operating point fails at tt and ss_cold and
* cost half the CPU time before gmin stepping converged, so it is skipped.
.option noopiter

.control
set num_threads=1
unset sqrnoise

* DC currents
* Every figure has its own vector, so a failed analysis leaves its line
* empty rather than repeating the figure before it.
op
let sink_dc = -1e3*i(vcontactn)
echo "noise_sink_dc_ma = $&sink_dc"
let source_dc = 1e3*i(vcontactp)
echo "noise_source_dc_ma = $&source_dc"

* The kit gives fully-on nfet_g5v0d10v5 switches a negative channel noise.
* The enable switches of the second stages and the sink's FB select switch
* take a few percent off the noise power this way, and the figures are kept
* as ngspice gives them, up to about 3% low.
* Points 20 and 40 of the sweep are 1 kHz and 100 kHz.

* sink
noise v(sink_current) vheldn dec 10 10 10meg
let sink_total = 1e9*onoise_total
echo "noise_sink_na = $&sink_total"
setplot previous
let sink_1k = 1e12*onoise_spectrum[20]
echo "noise_sink_1k_pa = $&sink_1k"
let sink_100k = 1e12*onoise_spectrum[40]
echo "noise_sink_100k_pa = $&sink_100k"

* source
noise v(source_current) vheldp dec 10 10 10meg
let source_total = 1e9*onoise_total
echo "noise_source_na = $&source_total"
setplot previous
let source_1k = 1e12*onoise_spectrum[20]
echo "noise_source_1k_pa = $&source_1k"
let source_100k = 1e12*onoise_spectrum[40]
echo "noise_source_100k_pa = $&source_100k"
.endc

.end
