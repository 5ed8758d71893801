FelStimDriver datasheet
=======================

FelStimDriver is the biphasic current driver of a group of eight adjacent contacts of a segmented deep brain stimulation lead and the case, in SKY130 with the 5 V devices (g5v0d10v5).
It delivers up to 1.5 mA in 31 steps of about 48 uA, cathodic or anodic, between the contacts selected by two masks, into an electrode model of 1 kohm in series with 10 kohm parallel to 100 nF for each contact.

Each polarity is a voltage-to-current converter.
A two-stage Miller amplifier forces a held DAC voltage across a sense resistor of 206.7 ohm in the source of the output device, so the current is the held voltage over the resistor.
The loop keeps regulating while the output device enters triode near the rail, so the current holds within 30 ppm from 0.7 V to VDD-0.7 V, where a cascode mirror would lose its output impedance.
This follows the high-compliance output stage of V. Valente, A. Demosthenous and R. Bayford, "Output Stage of a Current-Steering Multipolar and Multisite Deep Brain Stimulator" (IEEE, 2013), Section II.

One 5-bit R-2R DAC in res_high_po serves both sides from a 320 mV reference.
The sink side holds its voltage on a MIM capacitor referred to VSS, and a flying capacitor re-references the same voltage to VDD for the source side in 16 counted cycles.
Each loop first regulates into a dump switch for 5 us and is then steered onto the contacts in STIM on one clock edge, while the contacts in RET are switched to the opposite rail, so no loop runs without a current path.
After each pulse the contacts of that pulse are tied to VSS for 500 us to discharge their electrodes.
A synthesised sequencer turns the 1.8 V pins into the sample and phase sequences, interlocks the switches, and refreshes both holds from the latched code after every pulse, so a train of pulses on one sample keeps its amplitude.

Block diagram
-------------

::

    VREF ─► dac_r2r ─┬─► sh_sink ──── VHN ─► ┌──────────── driver_core ─────────────┐
    320 mV    ▲      │  (on VSSS)            │ amp_sink ──► MN ── RSN ─┬ VSSS ─ VSSP ├─► SNK ─┐
              │      └─► sh_flying ── VHP ─► │ amp_source ► MP ── RSP ─┴ VDDS ─ VDDP ├─► SRC ─┤
              │        (on VDDS) PHI1/PHI2   └─── GN, GP ──────▲─────────────────────┘        │
              │                                  ▼             │ loop enables contact_matrix ├─► E0..E7
              │                   compliance_sink, _source     │                             ├─► CASE
    CODE SAMPLE PHASE                  │ COMP_SNK, COMP_SRC    │                             │ dumps
    ENABLE STIM RET ──► stim_ctrl ◄────┘  ─► level_shift x29 ──┴──────────────────────►
    BUSY_IN CLK RST_N   (RTL)        ▲ reset      IBIAS ─► bias ─► amplifier tails, detectors
    READY ERROR BUSY_OUT ◄┘          supply_guard (VDDL good)
    COMPLIANCE

Pins
----

.. csv-table::
   :header: "Pin", "Level", "Function"

   "VDD, VSS", "4.5 to 5.5 V", "driver supply"
   "VDDL", "1.62 to 1.98 V", "logic supply"
   "VREF", "320 mV", "DAC reference, 10 mV a code"
   "IBIAS", "10 uA into the pin", "bias of the amplifier tails"
   "CLK, RST_N", "1.8 V", "10 MHz sequencer clock, active-low reset"
   "CODE[4:0]", "1.8 V", "amplitude, latched at the start of a sample sequence, see the timing below"
   "SAMPLE", "1.8 V", "a rising edge requests a sample sequence, served while no pulse is in progress"
   "PHASE", "1.8 V", "polarity taken at the rising ENABLE, 0 cathodic (sink), 1 anodic (source)"
   "ENABLE", "1.8 V", "its width is the width of the phase on the contact, 5 us later"
   "READY", "1.8 V output", "high while an opening ENABLE would start its dump without waiting"
   "STIM[7:0]", "1.8 V", "contacts that carry the programmed current, latched with CODE"
   "RET[8:0]", "1.8 V", "return contacts, RET[8] the case, latched with CODE"
   "BUSY_IN", "1.8 V", "another driver on the same lead has a phase running"
   "BUSY_OUT", "1.8 V output", "a phase of this driver is in its dump or on its contacts"
   "ERROR", "1.8 V output", "the last SAMPLE was refused for its masks"
   "COMPLIANCE", "1.8 V output", "a phase since the last accepted opening phase lost compliance"
   "E0 to E7, CASE", "0 to VDD", "the contacts of the group and the case"

CODE, STIM, RET, SAMPLE, PHASE and ENABLE are asynchronous and pass through two-flop synchronisers, and SAMPLE through two more.
CODE and the masks are taken two clocks after SAMPLE is first seen, so they may change together with the rising SAMPLE and up to 100 ns after it, and must then stay until TRK rises (0.5 to 0.6 us after SAMPLE, or later when the sample waits for a pulse).
A CODE written at the same time as SAMPLE is therefore taken whole, never half old and half new.

Operating conditions
--------------------

.. csv-table::
   :header: "Condition", "Min", "Typ", "Max"

   "VDD", "4.5 V", "5.0 V", "5.5 V"
   "VDDL", "1.62 V", "1.8 V", "1.98 V"
   "Temperature", "-20 C", "27 C", "85 C"
   "Phase width on the contact", "one clock", "90 us", "100 us"
   "Contact voltage", "0.7 V", "", "VDD-0.7 V"

Operation
---------

A rising SAMPLE latches CODE into the DAC, lets the sink hold track, and runs 16 flying-capacitor cycles whatever the width of SAMPLE: PHI1 for 2 us, one clock apart, PHI2 for 1 us, one clock apart.
The sink hold opens 2 us after the last PHI1, about 52 us after the sequence starts.

Both holds are refreshed from the latched code on the clock after the loop of a closing phase is disabled, and again whenever the last sample or refresh is 0.8 ms old while no pulse is in progress.
A refresh is the sample sequence with 4 flying-capacitor cycles in place of 16, and takes 13.6 us.
It starts within a fraction of a percent of its target, and each cycle leaves a fifth of the error on CH, so the held voltages are back to the latched code within about 3e-5 of full scale.
A pulse is in progress from the clock that accepts its opening phase to the clock after the loop of its closing phase is disabled.
READY is low while a pulse is in progress, during every sample and refresh sequence, during the rest time after a phase, while a refused phase's partner is expected, and while no fresh sample exists.

Each loop has a compliance detector beside the core on its output device's gate (GN for the sink, GP for the source).
When the contact runs out of headroom the output device enters deep triode and its loop drives the gate toward the rail that turns it fully on.
The detector compares the gate against a small device of the same type referred to the same rail, so the trip follows the output device's threshold over the corners, and a thick-oxide inverter on VDDL brings its flag to the sequencer.
It trips 0.1 to 0.2 V beyond the highest gate voltage in regulation, which comes at least 1.7 us before the 2% loss of a full-scale phase.

A rising ENABLE starts a phase of the polarity that PHASE has at that edge.
The loop of that polarity regulates into its dump for 5 us, and is then steered onto the contacts in STIM while the contacts in RET are switched to the opposite rail.
Several contacts in STIM share the programmed current by their impedances.
The falling ENABLE acts with the same latency, so the width of ENABLE is the width of the phase on the contact.
A phase of one polarity opens a pulse and a phase of the other polarity closes it.

The sequencer applies these rules to keep each pulse balanced and its contacts within the rails:

* A phase stays on the contact for at most 100 us, the time constant of the 1 kohm access resistance with the 100 nF electrode capacitance, so a longer ENABLE is cut there.
* An opening phase needs a sample sequence that has finished after the last reset, and no more than 1 ms before its ENABLE. Otherwise it is refused together with the closing phase that follows it.
* An opening ENABLE that rises while a sample sequence runs or waits is refused in the same way. On the clock where a SAMPLE edge and an accepted ENABLE meet, the phase wins and the sample waits until the pulse is over.
* An opening ENABLE that rises during a refresh is served. The refresh ends when its current PHI phase is over, so the phase waits at most about 2.3 us, and the wait is added to its end. A refresh cut this way does not restart the sample age.
* A closing ENABLE that rises while its opening phase still waits is kept behind it and keeps its own width.
* A SAMPLE that arrives while a pulse is in progress, a phase waiting included, waits until the pulse is over and then replaces the refresh.
* A pulse is closed on the clock that accepts its closing phase, so an ENABLE during the tail of that phase is judged as the opening phase of the next pulse.
* An ENABLE that rises less than 6 us after the last fall waits for the other loop to stop, and its phase still keeps the width of the ENABLE.
* PHASE changes while ENABLE is high are ignored.
* A SAMPLE with an empty STIM, an empty RET or a contact in both is refused. ERROR rises, the previous code and masks stay held, and opening phases are refused until an accepted SAMPLE clears ERROR. After reset no SAMPLE has been accepted, so opening phases are refused with ERROR low.
* A contact in STIM never takes a return control, whatever the masks, because each contact cell checks it again in the 5 V domain.
* The returns hold between the two phases of a pulse and are released on the clock after the closing loop is disabled. One clock later DIS ties the contacts of that pulse (its STIM and RET, the case only when it was in RET) to VSS through their RL switches for 5,000 clocks, and the contacts are shown to the matrix as that discharge set meanwhile.
* DIS drops at once, without a clock, while BUSY_IN is high, because a neighbouring driver on the same tissue and case would otherwise drive its current into this group or short the case between the rails. It also ends when an opening phase is accepted, before that loop enters its dump.
* COMPLIANCE rises when a compliance detector's flag, taken through a two-flop synchroniser, is seen on a clock while that loop's phase is on the contacts, from 2 us after the steer to the end of the phase. It stays high through the rest of the pulse, the discharge and idle, and is cleared when the next opening phase is accepted (a refused one leaves it) and by reset. A flag in the dump, in the first 2 us on the contacts or from the other loop is ignored.
* Reset, or a VDDL below about 1.2 V, opens every contact and return switch, parks both loop nodes in their dumps, disables both loops and presets the flying hold. The supply guard also holds the sequencer itself in reset through a VDDL-domain signal, so a VDDL that rises with RST_N high finds every flip-flop cleared.

Electrical characteristics
--------------------------

All figures come from one whole ``signoff run signoff/felstim.toml`` of 2026-12-23, run by .ci/run on a fresh clone of commit cbbbcbc, over tt (5 V, 27 C), ss_cold (4.5 V, -20 C, high R and C) and ff_hot (5.5 V, 85 C, low R and C).
In every run the driver core is its extracted layout (capacitance only), and the other blocks are transistors on their schematics with estimated wire loads.
Min and max are over the three corners unless the Run column names one corner, and the typical value is the worst at tt.
Model figures come from the Python model fitted at that corner, and noise figures are an estimate from .noise.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Run"

   "Full-scale current, code 31, contact at mid-swing", "1.348", "1.494", "1.623", "mA", "model bench, whole chain on transistors. The range holds at the three sign-off corners, which pair high resistors with -20 C and low resistors with 85 C. With high resistors at 85 C the current is below this minimum, and with low resistors at -20 C above this maximum."
   "Full-scale error of each phase against 1.5 mA", "0.31", "", "0.41", "%", "pulse, tt, both pulses"
   "Charge imbalance of a biphasic pulse", "0.027", "0.085", "0.12", "%", "pulse"
   "Current at the end of a 90 us phase, 4.5 V, against the mean current of that phase", "", "", "0.008", "%", "pulse, worst ff_hot"
   "Compliance, 0.7 V to VDD-0.7 V, sink", "0.0002", "0.0002", "0.0007", "%", "compliance"
   "Compliance, 0.7 V to VDD-0.7 V, source", "", "0.0009", "0.0025", "%", "compliance"
   "Headroom at the knee, sink", "0.350", "0.358", "0.369", "V", "model, triode fit of the converter sweep"
   "Headroom at the knee, source", "0.386", "0.398", "0.411", "V", "model, triode fit of the converter sweep"
   "Output impedance, sink", "321", "2536", "", "Mohm", "zout"
   "Output impedance, source", "194", "526", "", "Mohm", "zout"
   "Loop phase margin, sink", "58.5", "61.0", "81.5", "deg", "loop, codes 1, 8, 31, three contact voltages"
   "Loop phase margin, source", "63.2", "64.3", "82.4", "deg", "loop, codes 1, 8, 31, three contact voltages"
   "Settling to 1%, sink", "0.52", "1.42", "1.69", "us", "settle"
   "Settling to 1%, source", "0.50", "2.95", "3.70", "us", "settle"
   "INL, sink and source, endpoint fit", "", "", "0.14, 0.22", "LSB", "linearity, tt, 10 mismatch samples"
   "DNL, sink and source", "", "", "0.10, 0.16", "LSB", "linearity, tt, 10 mismatch samples"
   "INL of the ladder without mismatch", "", "0.033", "0.036", "LSB", "model"
   "Anodic-to-cathodic mismatch, 3 sigma", "-1.41", "", "+1.27", "%", "mismatch, tt, 30 samples"
   "Gain error against 310 mV / 206.7 ohm", "-9.9", "-0.15", "+8.6", "%", "model, set by the sense resistor corner. The range holds at the three sign-off corners only, and is wider outside them in the same way as the full-scale current's."
   "Quiescent VDD current, one loop at full scale", "117", "", "123", "uA", "iq, tt, each loop, detectors included"
   "Phase width on the contact against ENABLE", "-17.6", "", "", "ns", "pulse"
   "Contact below VSS, both phase orders", "", "0.078", "0.081", "V", "pulse and long_phase"
   "Contact above VDD, both phase orders", "", "0.029", "0.032", "V", "pulse and long_phase"
   "Largest gate-source voltage of a matrix switch", "", "5.078", "5.581", "V", "pulse and long_phase, worst ff_hot, against 5.5 V"
   "Contact charge at a steering edge", "", "6.9", "6.9", "pC", "pulse, largest magnitude"
   "Switch on-resistance, every switch of the matrix", "", "33.5", "35.1", "ohm", "bridge, worst RH at ff_hot"
   "Current into an unselected contact at 2.5 V", "", "", "7.0", "nA", "bridge, ff_hot"
   "Return current of a contact in both STIM and RET", "", "0.0003", "0.018", "uA", "bridge"
   "Electrode voltage 500 us after a pulse", "", "0.72", "0.82", "mV", "discharge, both orders, 20 us and 6 us between the phases"
   "Net charge through each unselected electrode over a pulse", "", "0.79", "6.8", "pC", "discharge"
   "Charge through each contact while a neighbour runs a phase", "", "3.9", "6.0", "pC", "neighbour, magnitude"
   "Supply guard release, VDDL", "1.19", "1.20", "1.20", "V", "guard"
   "Contact current at power-up, VDDL 100 us late", "", "0.16", "0.27", "uA", "powerup, every contact, with RST_N low and with RST_N high"
   "VDD current at power-up, averaged over 100 ns, VDD ramped in 10 us, supply guard, shifters and contact matrix without the core, holds or DAC", "", "0.17", "0.33", "mA", "powerup, with RST_N low and with RST_N high. The whole IP at that ramp draws more, above 1 mA at tt and ss_cold, through the contact matrix and the core (one run of the whole felstim with the extracted core on commit c389d28, outside the benches)."
   "Held-voltage droop over 1 ms at 85 C, sink", "", "", "1.19", "mV", "droop (stretch row)"
   "Train of three pulses, end of each phase against 1.5 mA", "0.32", "", "0.42", "%", "train, tt"
   "Train, later phases against the first of their polarity", "-0.039", "", "+0.030", "%", "train"
   "Train, charge imbalance of each pulse", "", "0.12", "0.12", "%", "train"
   "Train, VDD current less the contact current", "", "153", "", "uA", "train, tt"
   "Output current noise, 10 Hz to 10 MHz, sink", "479", "609", "755", "nA rms", "model, estimate from .noise"
   "Output current noise, 10 Hz to 10 MHz, source", "451", "553", "668", "nA rms", "model, estimate from .noise"
   "Output current noise density at 1 kHz, sink", "292", "345", "403", "pA/rtHz", "model, estimate from .noise"
   "Output current noise density at 1 kHz, source", "226", "284", "352", "pA/rtHz", "model, estimate from .noise"
   "Sampled hold noise, sink", "81", "98", "116", "nA rms", "model, kT/C by hand"
   "Sampled hold noise, source", "105", "127", "151", "nA rms", "model, kT/C by hand"
   "Model against transistors, full scale", "0.13", "", "0.40", "%", "model bench"
   "Sink detector trip, GN", "1.594", "1.637", "1.687", "V", "detector, slow gate ramp"
   "Source detector trip, VDD-GP", "1.986", "2.019", "2.024", "V", "detector, slow gate ramp"
   "Flag before the 2% loss of a phase beyond compliance", "1.77", "2.51", "", "us", "compliance_flag, E0 to E1 at 4.5 V, each side"
   "COMPLIANCE over a pulse that keeps its current", "", "0", "0", "V", "pulse, both pulses, every run"
   "Gang of E0, E1 and E2, total at the end of each phase against 1.5 mA", "", "0.28", "", "%", "gang, tt"
   "Two programs in turn, each phase at its end against its programmed current", "", "1.07", "", "%", "interleave, tt, E0 to the case at code 31 and E3 to E4 at code 10"

Four project rows are not met.
After a whole enable and disable of a loop, the held voltage has moved by -1.88 mV on the sink side (ss_cold) and -7.2 mV on the source side (ff_hot), against 1.55 mV.
The refresh after every pulse restores both holds before the next pulse, so the train and the second pulse of the pulse bench meet their rows.
The largest gate-source voltage of a matrix switch is 5.557 V at ff_hot in the pulse bench and 5.581 V in the long-phase bench, against 5.5 V, because the contacts float between pulses and the switches that open onto them leave their channel charge there.
The design failures notes on the held voltage after the loop is disabled and on the contacts left floating between pulses give the attempts.

Curves
------

.. image:: images/current_vs_contact.png

Current against contact voltage at code 31, each side at each corner (model bench, converter sweep on the extracted core with ideal held voltages).
The current stays flat until the headroom to the rail falls below about 0.4 V, where the output device is fully on in triode.

.. image:: images/biphasic_pulse.png

One full-scale biphasic pulse into the electrode model at tt, cathodic then anodic with a 20 us gap (pulse bench).
The first phase charges the electrode capacitance to about 1.3 V, and the anodic edge lands E0 near +0.2 V while the case falls to VSS (E_STIM and E_RET are the bench's names for E0 and the case).
After the pulse the returns open and DIS discharges the electrode through E0 and the case.

.. image:: images/pulse_timing.png

Sequencer outputs over the sample, the first pulse, its refresh and its discharge, up to the dump of the second pulse (pulse bench, tt).
The sample runs 16 flying-capacitor cycles with the sink hold tracking, the cathodic loop regulates into DC for 5 us before SC and SRH close, and the anodic phase follows through DA into SA and SRL.
On the clock after the closing loop is disabled the returns open and the refresh runs its 4 cycles, and DIS holds the pulse's contacts at VSS until the second pulse's opening phase is accepted.
BUSY_OUT covers each phase from its dump to its end, and READY is high only when an opening ENABLE would start at once.

.. image:: images/inl_dnl.png

INL and DNL of the current of each side at tt, 10 mismatch samples (linearity bench).

.. image:: images/loop_gain.png

Loop gain and phase of each loop at code 31 and mid-swing, at each corner (loop bench).
The phase margin is the distance to the line at -180 degrees where the gain crosses 0 dB.

The curves are drawn by ``make datasheet-figures`` (scripts/plot_datasheet.py) from the run folders of the last whole sign-off run.

Model
-----

The model in model/felstim_model.py gives each side's current as the held voltage, less the amplifier offset, over the sense resistor, with the closed-loop factor of the loop gain.
The held voltage is the ladder output of the code plus the hold error.
The model also gives INL and DNL from the ladder, compliance from the output impedance and the triode knee with the stimulating and return switches in series, the total of a gang of contacts in STIM, the held voltage against sample age with the refresh, the charge imbalance of a 90 us pulse with each phase up to one clock off, and the output noise.

The model bench (``python3 -m model.bench``, bench model in signoff/felstim.toml) fits it at each corner from block runs that it makes itself: the ladder at all 32 codes, both holds after one sample sequence into the idle core and their droop over the next 800 us, each switch of one contact_switch closed at 1.5 mA, the converters with ideal held voltages at 310 and 160 mV with a forced current through each sense resistor, and .noise of each converter.
It never reads the figure that it is compared with, which is the full-scale current of the whole chain at code 31 from a separate run of the mismatch bench's circuit without mismatch.
The model leaves out the charge that moves onto each hold when its loop is enabled (0.4 to 0.8 mV, rows held_step_sink and held_step_source), so it reads 0.13% to 0.41% above the transistors.

The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.
It covers the amplifiers, the bias, the output devices, the sense resistors and the contact matrix of each side with the hold open.
The kit's res_high_po is silent in .noise, so the ladder's thermal noise is added by hand as the kT/C noise that each hold samples from it, with CH of 10.1 pF on the sink side and 6.0 pF on the source side as the bound.
That term is frozen at each sample and acts as an offset of each pulse rather than as noise within it.
The fully-on enable switches get a negative noise from the kit, so the estimate reads up to about 3% low at ss_cold.

``make record`` runs the model bench at every corner and writes the Model record, with the 32 codes of each side, the compliance limit with the switches, gangs of 1 to 8 contacts and the held voltage against age.

Sequencer
---------

stim_ctrl is taken through the stock OpenROAD flow on sky130hd by flow/run.sh, at a 100 ns clock with the slow and fast libraries and a 5% derate (bench flow).
In the run above it routed with no violation, with a worst setup slack of 8.93 ns (slow) and a worst hold slack of 0.115 ns (fast). A run of flow/run.sh on its own placed 1515 cells (319 of them taps) on a die of about 157.5 by 157.5 um.
Its self-checking testbench passes 3905 checks on the RTL and 3877 on the synthesised gates that the whole-circuit benches run (the RTL run adds the cases that force its counters beyond their limits), with no unknown output after reset.

Drawn core
----------

.. image:: images/driver_core_layout.png

The driver core (both amplifiers, MN, MP, RSN, RSP and the interlock gates) is 108,465 um2, with common-centroid input pairs and the two sense resistors interleaved between dummies.
The output current of each side leaves through its own strap to the port VSSP or VDDP, and the DAC ground and both hold references connect only to the thin Kelvin taps VSSS and VDDS at the resistor ends.
A met1 resistor device (res_generic_m1, 31.9 by 1 um) splits each tap from its strap, so LVS holds the two ports apart.
At the kit's highest metal sheet resistance each sense path shares 0.051 ohm of metal with the output current at the device end and 0.011 ohm at the Kelvin end, 0.063 ohm in all against the 0.2 ohm that ``make layout`` allows (1 ohm is 0.48% of full scale).
The gates of MN and MP leave the core on GN and GP for the compliance detectors.
