Design review
=============

Two reviews of the plan, by reviewers with no part in it, worked concrete cases by hand from the requirements, the plan and the kit's model files.
The first review gave nine findings, which the plan already answers.
The second gave six cases on the operation of the sequencer and the loops.
A review of the first landing of the whole circuit gave five more, on the benches themselves.
A review of the built design gave findings 10 to 14, and a review of the plan's extension to pulse trains and eight contacts gave findings 15 to 19.
Each row names the test or run that covers it today, or says plainly that nothing covers it yet.
The figures come from the whole `signoff run signoff/felstim.toml` of 2026-12-23 recorded in the README (commit cbbbcbc), with the drawn driver core extracted and every other block on its schematic, and rows are those of signoff/felstim.toml.
The sequencer testbench runs the RTL in Icarus (row logic_bench) and again on the synthesised gates that the whole-circuit benches use (row logic_gates).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Anodic start after a full-scale cathodic phase: the source loop winds up against a return still at VDD, E_RET floats and is driven 0.6 V above VDD, and the wound-up loop then delivers up to 4 mA.
     - high
     - Each loop regulates into its dump switch for 5 us, and the current is steered onto E_STIM and the return set on one clock edge, with gate-delay non-overlap in the 5 V domain.
     - pulse bench, both phase orders, rows contact_low and contact_high (0.3 V beyond a rail) at every corner. The closing cathodic edge of the anodic-first pulse reached 0.14 V above VDD until it was mended (design failures, contact beyond VDD at the closing cathodic edge), and the worst is now 3.6 mV (tt). The largest switch gate-source voltage has rows of its own (findings 10 and 11 below). The peak contact current is printed and not yet held to a limit.
   * - 2
     - Power-up with VDDL absent: the shifters start in random states, so both returns or both flying-capacitor phases can close.
     - high
     - supply_guard holds every shifter in its safe state while VDDL is below about 1.2 V, and the 5 V domain repeats the interlocks.
     - powerup bench, VDDL 100 us after VDD, rows powerup_contact (1 uA) and powerup_supply (1 mA, the VDD current averaged over 100 ns). The contact peak is at most 0.24 uA (ss_cold) and the VDD current over 100 ns at most 0.25 mA (ff_hot). The earlier 0.019 mA was an instantaneous peak taken at a 200 ns step, and the 2 ns edge at the guard's release draws 1.9 mA (design failures).
   * - 3
     - Flying hold from reset at code 31 with CF equal to CH and eight short cycles leaves several percent of error.
     - high
     - CF at least 3 CH, 16 counted cycles, phi1 of 2 us, DAC unit of 5 to 10 kohm, top plate on the VHP side, CH preset at reset.
     - hold bench with the core's inputs as the load, row hold_from_reset (0.3 mV), 0.18 mV at tt. The mismatch row an_cat_mismatch also carries it.
   * - 4
     - Enabling a loop moves the held voltage by 8 to 11 mV through the charge of the large input devices.
     - high
     - A disabled amplifier keeps its tail, switches its inverting input from FB to INP and clamps its output.
     - settle bench at codes 1, 8 and 31, rows held_step_sink and held_step_source (1.55 mV, the hold share of the full-scale budget). At tt the steps are 0.59 and 1.13 mV, with each core on held nodes of the real hold sizes. The rows held_cycle_sink and held_cycle_source also judge the shift after a whole enable and disable, which misses its limit on the extracted core (signoff/pending).
   * - 5
     - Sense resistors sharing VDD and VSS with the output current: one via in the path is 1.6% of full scale.
     - medium
     - Kelvin ports VDDS and VSSS on driver_core, references tied to them, separate rails for the output current.
     - layout/driver_core.py prints the metal that each sense path shares with the output current at the kit's highest sheet resistance, and stops above 0.2 ohm: 0.051 ohm at the device end and 0.011 ohm at the Kelvin end, 0.063 ohm on each side (`make layout`). Since finding 14 the references sit on taps of their own. The extraction holds capacitance only, so no simulation sees this resistance.
   * - 6
     - A SAMPLE raised during a cathodic phase is served in the interphase gap, so the anodic phase runs at the new code.
     - medium
     - SAMPLE is served only while the pulse is closed.
     - Sequencer testbench, case "SAMPLE inside an open pulse": no flying-capacitor cycle and no code change until the closing phase has ended. Row logic_bench.
   * - 7
     - ENABLE edges asynchronous to a 2 MHz clock move each phase by up to 0.5 us.
     - medium
     - 10 MHz clock, widths and dead times as counts.
     - pulse bench with ENABLE edges 37 ns and 61 ns off the clock grid, row function (2.5%), at most 0.089% at tt and 0.12% at ff_hot, with the holds refreshed between the two pulses.
   * - 8
     - A whole-circuit linearity record of 32 codes and 10 samples needs far more than CI's 30 minutes.
     - medium
     - Linearity and mismatch run on the DAC, both holds, the core and the bridge with bench controls. The model gives the full record.
     - The linearity bench counts through the 32 codes twice, with one loop held on in each pass, so only the DAC, hold and flying-capacitor edges recur. Its CPU time a sample is in signoff/pending while it exceeds 120 s. The model bench fits the Python model at each corner, and `make record` gives the 32 codes of each side through it (doc/model_record.rst).
   * - 9
     - Sense resistors of 1800 um2 give a 1.2% ratio at 3 sigma, which leaves the mismatch row no margin.
     - medium
     - At least 3600 um2 each. RSN and RSP have 3846 um2 in four segments.
     - Row an_cat_mismatch, 30 samples. The sense resistors contribute 0.29% at 1 sigma (make mismatch-split). The amplifier offsets were twice the plan's budget and are now halved, see the design failures.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - After a reset the source hold is preset but the sink hold still carries the last code, so a pulse without a new sample is one-sided.
     - high
     - Reset clears the sample's valid flag, and the sequencer refuses an opening phase, and the closing phase after it, until a sample sequence has completed.
     - Sequencer testbench, cases "before the first sample" and "pulse after reset without a new sample": no phase reaches the contact. Row logic_bench. The sink hold itself gets no preset, because no phase can use it before the next sample.
   * - 2
     - An ENABLE that rises less than 6 us after the last fall waits, but its fall does not, so the phase is shortened by the wait (5.6% of charge for a 5 us wait).
     - high
     - The wait is counted and added to the phase end, so the phase keeps the width of its ENABLE.
     - Sequencer testbench, gaps of 0.5, 1 and 5 us: both phases within one clock of the 90 us ENABLE. Row logic_bench.
   * - 3
     - At code 1 the loop starts from a gate clamped at VSS and cannot reach threshold within 5 us.
     - medium
     - The disabled output is clamped on a replica of the output device carrying 1 uA, just below threshold.
     - settle bench at codes 1, 8 and 31, rows settling_sink and settling_source on the slowest code. With mismatch the input offset also drove the first stage towards a rail while disabled, so code 1 of one linearity sample was still at 4.5 uA of 32 uA after 5 us. The first stage is now preset to its regulating level while disabled (design failures, lowest codes under mismatch).
   * - 4
     - Phases longer than about 105 us leave more on the electrode capacitor than the 1 kohm drop, so the contact is driven beyond the rail when the return switches.
     - medium
     - The sequencer ends any phase after 100 us on the contact, the product of the 1 kohm and 100 nF of the electrode model.
     - Sequencer testbench, case "150 us ENABLE": both phases cut to 100 us. The long_phase bench runs a full-scale pulse of two 100 us phases on the core and bridge, rows long_phase_low, long_phase_high and long_phase_end. It now runs both phase orders, and at tt the contacts stay within 3.8 mV of the rails.
   * - 5
     - An ENABLE during the 51 us sample sequence has no defined result.
     - medium
     - The sequencer refuses an opening phase while a sample sequence runs or waits, and drops the closing phase of a refused pulse, so no half pulse is delivered.
     - Sequencer testbench, case "ENABLE 10 us after SAMPLE": neither phase reaches the contact and the sample sequence runs its 16 cycles. Row logic_bench.
   * - 6
     - A pulse long after its sample runs on a held voltage that has drifted, differently on each side.
     - medium
     - The sequencer refuses an opening phase more than 1 ms after the end of the last sample. The droop rows show 1.19 mV and 0.022 mV in that time at 85 C (ff_hot).
     - Sequencer testbench, pulses 0.5 ms and 0.999 ms after the sample are served, and so is one 1.001 ms after it, because the holds are refreshed at 0.8 ms of age. A pulse held open past 1 ms leaves no room for that refresh, and the opening phase that then meets the refresh after it is refused. Row logic_bench. The droop bench covers the drift itself, and the hold refresh keeps a train of pulses on its sample (train rows).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The pulse and iq runs printed "time reversal" from the Icarus shim at the first clock edge of the sample sequence, at tt and ss_cold, so their logic could differ from the RTL and signoff voided them.
     - high
     - The whole-circuit benches run the synthesised sequencer as XSPICE gates, which back up with every rejected time step.
     - pulse bench at every corner, rows sequence_sample (16 PHI1 pulses) and sequence_phase_width (each phase at the contact within 100 ns of its ENABLE). The gates also pass the sequencer testbench (row logic_gates).
   * - 2
     - The droop and hold benches loaded the holds with ideal 1 pF capacitors, so the leakage and switch charge of the real inputs were missing at 85 C.
     - medium
     - Each hold is loaded by the driver core's input in its idle state, with the bridge.
     - droop and hold benches, rows droop_sink, droop_source (stretch) and hold_from_reset.
   * - 3
     - The hold, powerup and bridge benches ran in no row, so nothing judged the findings that they guard.
     - medium
     - Project rows with limits from the plan: contact_low, contact_high, hold_from_reset, held_step_sink, held_step_source, powerup_contact, powerup_supply and the bridge switch rows.
     - Those rows at every corner in signoff/felstim.toml.
   * - 4
     - At each phase end the dump closes while the contact switch is still on, and the anodic start pulls the floating contact to SRC, a few pC each edge that grow with the electrode voltage.
     - low
     - None needed at full scale, since the largest edge charge is about 0.015% of the 135 nC phase. The steering edges are now resolved at 0.2 ns in the pulse bench, because the default step control stepped over the sub-ns skew between the contact and return switches.
     - pulse bench, figure edge_charge_pc for each of the eight steering edges, row steering_charge (67.5 pC, a quarter of the plan's 0.2% steering share of the balance budget for each edge). At tt the largest is 8.5 pC with the mended closing edge.
   * - 5
     - The droop figures (0.11 mV and 0.014 mV) were taken by signoff for figures that lack their unit prefix.
     - low
     - The droop bench lists both names in as_printed.
     - droop bench, rows droop_sink and droop_source.


Review of the built design
--------------------------

A review of the landed netlists, benches, RTL, layout script and model reran the long-phase bench in the other phase order on a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The long-phase bench runs only cathodic first. Anodic first, the contact reaches 0.136 V above VDD at tt and 0.144 V at ff_hot.
     - medium
     - The bench runs both orders and prints each.
     - long_phase bench at every corner, rows long_phase_low, long_phase_high and long_phase_end on both orders. In the whole run of commit cbbbcbc the closing edges stay within a few mV of the rails, the contacts go up to 81 mV beyond a rail (ff_hot) only while they float between pulses (design failures, contacts left floating between pulses), and the current at the end of a 100 us phase at 4.5 V is within 0.037% (ff_hot).
   * - 11
     - At VDD 5.5 V the overshoot puts 5.64 V between gate and source of the on PMOS of SC, beyond the 5.5 V taken for the 5 V oxide, and the 0.3 V contact rows would accept 5.8 V.
     - high
     - The pulse and long-phase benches print the largest gate-source voltage of the bridge switches, held to 5.5 V at every corner, and the closing edge is mended.
     - pulse and long_phase benches, rows switch_gate_source and long_phase_gate_source at every corner. The closing edge now approaches the rail from inside (design failures, contact beyond VDD at the closing cathodic edge). With the contact matrix the figure is set by the contacts that float between pulses, 5.058 V at tt and 5.557 V at ff_hot (pulse) against 5.5 V, so both rows stand in signoff/pending with the attempts of both notes.
   * - 12
     - CODE and SAMPLE pass two flops each, and CODE is taken on the clock that first sees SAMPLE, so a CODE written with SAMPLE (15 to 16) can latch 31 or 0.
     - high
     - SAMPLE passes two more flops, so CODE is taken two clocks after SAMPLE is seen. The datasheet gives CODE's setup against SAMPLE.
     - Sequencer testbench, cases "CODE changed with SAMPLE", "CODE changed 47 ns after SAMPLE" and "CODE changed 88 ns after SAMPLE" at three clock phases, each taking the new code. Rows logic_bench and logic_gates.
   * - 13
     - VDDL rising with RST_N high releases the shifters onto random flop states, and the 100 us cut is an equality test that a counter powered up beyond it passes by.
     - high
     - The supply guard drives a VDDL-domain release (SUPPLY_OK) that holds stim_ctrl in reset with RST_N, released on the clock. Every count limit of stim_ctrl is a comparison of at least.
     - Sequencer testbench, power-up with RST_N high and the guard's release unknown and then low: every output at 0, no unknown output. powerup bench, second case with RST_N tied to VDDL and every flip-flop of the sequencer's gates starting at 1, rows powerup_contact and powerup_supply. Over both cases the contact peak is at most 0.24 uA (ss_cold) and the VDD current over 100 ns at most 0.25 mA (ff_hot).
   * - 14
     - VSSS and VDDS are the current straps, so the DAC ground and the hold references share rail metal with the output current (1 ohm is 0.48% of full scale), and the printed 0.037 ohm counts one strap at the kit's lowest sheet resistance.
     - medium
     - Current ports VSSP and VDDP apart from the Kelvin taps, references on the taps only, both straps printed at the highest sheet resistance.
     - The core has the current ports VSSP and VDDP, split from the taps VSSS and VDDS by a met1 resistor device of 31.9 by 1 um, and the gate ports GN and GP. In felstim the DAC ground and the sink hold sit on VSSS and the flying hold refers to VDDS. `signoff run signoff/driver_core.toml` ends SIGNOFF PASS with LVS matching the 22 ports (run of commit cbbbcbc). `make layout` prints 0.063 ohm of shared metal on each side at the highest sheet resistance (finding 5).

Review of the extension
-----------------------

A review of the plan's extension to pulse trains and eight contacts, with the built RTL and netlists, worked cases by hand (clock counts, charges, time constants). Nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - An opening phase that waits for a whole sample sequence drops a closing ENABLE that rises during the wait, so the host and the driver stay a phase out of step. A SAMPLE during a refresh could also move a waiting phase onto a new program.
     - high
     - An opening ENABLE ends a refresh with its current PHI phase (a wait of at most about 2.3 us), and is refused during a sample sequence as before. A closing ENABLE that rises while its opening phase waits is kept in a second waiting slot with its own counts. A waiting phase counts as pulse in progress, so a SAMPLE waits for the pulse to end.
     - Sequencer testbench, cases "opening ENABLE 1 us into the refresh after a pulse", "5 us pulse with 2 us interphase 1.5 us into the refresh after a pulse", "closing ENABLE while its opening phase waits for the rest time", "SAMPLE while a phase waits for the rest time" and "30 us pulse with 10 us interphase 1 us after a SAMPLE", and the mixed sequence, whose second pulses meet the rest time or a refresh. Rows logic_bench and logic_gates. The refresh fault (refresh_after_pulse_left_out) fails logic_bench.
   * - 16
     - DIS on all nine contacts of an idle driver while a neighbouring driver pulses shorts the case between the rails or takes the neighbour's current.
     - high
     - DIS on the last pulse's contacts only, for 5,000 clocks, dropped while BUSY_IN is high, and BUSY_OUT exported.
     - Sequencer testbench, cases "discharge after a cathodic-first pulse, the case in RET", "discharge after an anodic-first pulse, the case not in RET", "BUSY_IN inside the discharge window" and "BUSY_OUT with the loop enables". neighbour bench, row neighbour_pc: at most 6.0 pC through a contact of this group (ff_hot) against 67.5 pC.
   * - 17
     - DIS judged from the open pulse gives one clock of DIS between the phases of an anodic-first pulse, and the age refresh could start inside a closing phase the same way.
     - medium to high
     - One pulse-in-progress flag, cleared on the clock after the closing loop is disabled. Refresh and DIS need it low, and SRH and SRL are released then, with DIS a clock later.
     - The testbench expects every refresh two clocks after the closing loop is disabled and never inside a pulse, and DIS one clock after SRH and SRL are released, never with a loop enabled, for 5,000 clocks. discharge bench, row discharge_mv in both orders with 20 us and 6 us between the phases at the contact (an interphase of 2 us at ENABLE): at most 0.82 mV (ff_hot) against 2 mV, with at most 6.8 pC through an unselected electrode (row crosstalk_pc).
   * - 18
     - Nine contact cells that repeat the chains of the single bridge in every locked bench put linearity and mismatch past 30 minutes on 8 cores, and the train past its own budget.
     - high
     - Shared chains, cells of at most 40 gate transistors, idle cells as bare switches in the block benches, and a CPU table for the whole of CI.
     - The contact matrix holds the chains once with a replica cell for the interlocks, and each contact_gate has 36 transistors. The block benches hold the E0 and case cells whole and the seven other contacts as their switches. The whole of .ci/run on a fresh clone of commit cbbbcbc, with the compliance detectors and the gang, compliance flag and interleave benches, took 7,056 s of CPU (1,350 s of wall time on 8 cores) against the 10,000 s that the table then gave. The table now totals 8,000 s, and a whole run of commit 3c2be67 took 20,250 s on a host about three times slower, so the total is listed in signoff/pending, with the bridge and discharge benches, which stay above their own lines.
   * - 19
     - The mask-refusal row asked for ERROR on an early ENABLE and no closed switch while DIS was high from reset.
     - medium
     - The row asks for ERROR only for the mask cases, and every switch control and DIS low.
     - Sequencer testbench, cases "SAMPLE with an empty STIM", "SAMPLE with an empty RET", "SAMPLE with E2 in both STIM and RET" and "ENABLE before the first accepted SAMPLE", each with every switch control, DIS and both loop enables low and ERROR as the row asks. Rows logic_bench and logic_gates, 0 failures of 3225 checks on the RTL and of 3200 on the gates.
