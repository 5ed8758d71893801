Design failures
===============

Each note gives what failed, its cause and the fix.
The runs named are single-bench runs of `signoff sim signoff/felstim.toml BENCH --corner CORNER`, on the schematic up to the notes on the drawn core and with the extracted core from there on, unless a note says otherwise.

Sink output device bypassing its sense resistor
-----------------------------------------------

With the body of MN on VSS, the sink current at a contact voltage of 4.3 V rose by 0.9% against mid-swing, on the schematic of the first cut. The figure is the one recorded beside MN in the driver core, and the run that made it was not kept.
Impact ionisation at the high drain voltage sends a body current that leaves through VSS and never crosses RSN, so the loop cannot see it.
MN now sits in an isolated p-well tied to its source node, and MP's n-well is tied to its own source, so both body currents return through the sense resistors.

Sequencer in the analog runs
----------------------------

The pulse and iq benches ran `stim_ctrl` in Icarus through d_cosim.
They printed "time reversal ... in Icarus Shim VPI" at the first clock edge of the sample sequence (3.45 us) at tt and at ss_cold, and signoff voided those runs.
A later output delay of 10 ns in the d_cosim model moved the message to 265.5 us but did not remove it (pulse, tt, 4.5 V).

The cause is in the order of work inside ngspice.
The event simulator calls d_cosim as soon as the Newton iteration of a time step has finished, and the shim then advances Icarus to the end of that step.
The step can still be rejected afterwards, for its truncation error or for non-convergence, and ngspice then retries a shorter step.
Icarus cannot go back, so its state already holds events from a future that the analog run never took.
No step size or integration setting removes this, because any rejected step longer than one Icarus tick reproduces it.

The fix moves the logic into the simulator that can back up.
`make logic` synthesises `stim_ctrl` with Yosys to two-input gates and flip-flops, and scripts/gate_netlist.py writes them as an XSPICE subcircuit of d_and, d_xor, d_dff and their kin with 1 ns delays.
The XSPICE event queue is rolled back with every rejected analog step, so the run can never see an input edge twice or lose an output.
The netlist is the synthesised form of the same RTL, so a mismatch against the RTL would be a synthesis fault, not a simulator artefact.
The pulse bench now runs without any ngspice error at tt, at 5 V and 4.5 V.

Bench CPU time
--------------

With the logic as XSPICE devices, ngspice lowers the transient tolerance trtol from 7 to 1, and each of the 70 or so switching edges of a pulse took about 170 time points.
A 30 us slice of the pulse bench took 63 s of analysis.
Every A device in the benches now backs up with the analog step, so the pulse and iq benches restore trtol 7 and allow a 200 ns step between edges.
The whole pulse bench then takes about 140 s of CPU at tt (two runs side by side, 4.6 minutes of CPU in all), which is still above its 60 s budget.
About 15 s of every run is the set-up of the kit models, and the pulse and iq benches add 6 s for the expansion of the 800 gate instances.

The compliance bench swept the contact voltage with a DC sweep.
Under the sign-off's ngbehavior=hsa every point of the sweep fell back to gmin stepping, 27,000 iterations in all against 2,800 without it, and the bench took 2 minutes.
It now ramps the contact over 360 ms in a transient, which agrees with the DC sweep within about 1 ppm of full scale and takes 7 s.

The bridge bench let ngspice take its print step of 20 ps as the largest step over 200 ns, and the settle bench was held to 10 ns steps.
With 0.1 ns and 50 ns as the largest steps, the shifter delay moves by 0.006 ns, the settling times by less than 0.05 us and the held-voltage steps by less than 0.03 mV, and the two benches now take 29 s and 20 s at tt, where they took 152 s and 68 s in a timing run of six benches side by side.

The linearity bench takes about 520 s of CPU a sample against its 120 s budget, scaled from a 50 us slice of sample 1 that took 32 s of analysis, and 14 minutes a sample with eight samples side by side in the sign-off run.
Its 32 windows of 25 us hold 24 switching edges each, and Gear integration over those edges needs about 1,100 time points a window.
Trapezoidal integration, a looser reltol or KLU each save a quarter of that at most, so the bench itself has to be restructured to meet its budget.

Hold loads in the hold and droop benches
----------------------------------------

The hold and droop benches first loaded each hold with an ideal 1 pF capacitor in place of the amplifier input.
That left out the leakage and the switch charge of the real input, with its feedback select switches, at 85 C.
Both benches now load the holds with the driver core, both loops disabled as between pulses, and the bridge with every switch open.
The sink droop over 1 ms at 85 C rose from 0.10 mV to 0.50 mV (droop, tt), which is the leakage of the amplifier's input select switches, and the flying hold error from reset moved from 0.18 mV to 0.15 mV (hold, tt).
Both are still well inside their limits.

Pulse bench phase orders
------------------------

The pulse bench is meant to run a cathodic-first and an anodic-first pulse, but its PHASE source was low again at the third ENABLE, so both pulses were cathodic first and the anodic-first order was never simulated.
The new check of each phase width at the contact showed it, because the second pulse had no anodic current where the measure looked for one.
PHASE now stays high through the third ENABLE.

Contact kicked above VDD at the end of a closing cathodic phase
----------------------------------------------------------------

With both phase orders simulated, E_STIM rose 0.22 V above VDD at tt and 0.34 V at ff_hot at the end of the closing cathodic phase of the anodic-first pulse, beyond the 0.3 V of the review row (pulse, and the whole sign-off run of .ci/run).
At that edge the electrode capacitor is nearly discharged, so E_STIM returns to VDD once SC opens.
E_STIM sits near VDD there, where only the 200 um PMOS of the SC transmission gate conducts, and its gate driver turned it off in about 1 ns.
Its channel charge, about 1 pC, landed on the few hundred fF of E_STIM faster than the 1 kohm access resistance could take it away.
The PMOS of SC now turns off through a 2 um, L 2 pull-up, in an estimated 20 to 30 ns, so the charge drains through the access resistance as it is released.
The highest contact voltage is now 0.135 V above VDD at tt and 0.14 V at ff_hot (pulse), at the start of that closing phase, and the charge imbalance at tt fell from 0.20% to 0.05%.
Turn-on of SC and every other switch edge are unchanged, and the switch resistances, settling and 100 us pulse rows still hold at ff_hot.

Contact overshoot from trapezoidal ringing
------------------------------------------

With trtol 7 and trapezoidal integration the pulse bench at tt reported E_RET at 5.51 V, 0.51 V above VDD, at the anodic steer of the second phase order.
The value sat on a single time point at the switching edge, where E_STIM also read 5.12 V, and it was absent at 4.5 V and in the earlier run with trtol 1.
This is the ringing of the trapezoidal rule on the switched electrode node, not a circuit fault.
The pulse bench now uses Gear integration, as the settle, hold, droop, linearity and mismatch benches already did, and the highest contact voltage in the cathodic-first order is 0.061 V above VDD.

Lowest codes under mismatch
---------------------------

In the linearity bench with mismatch at tt (10 samples of the full sign-off run), three samples gave an endpoint |INL| and |DNL| of 0.63, 0.90 and 0.93 LSB, each at code 0 or 1 of one side.
In sample 4 the sink gave no current at code 0 and 4.5 uA at code 1, where codes 2 and 3 point to about 32 uA.
The waveform of that sample shows the cause.
While a loop is disabled its inputs are joined, so the first stage amplifies only the input offset, and its output x1 sat at 1.56 V against 1.10 V in regulation.
At enable the second stage then pulled the gate of MN from its clamp level of 0.60 V down to 0.19 V, and with 9 mV of error at code 1 the loop integrated back at gm1 times the error over Cc, about 0.15 V/us, so MN was still nearly off after 5 us.
Both amplifiers now tie x1 to the gate of the mirror load while disabled (xpreset), which is the level of x1 in regulation, since the driver of the second stage has the current density of the load.
The same sample then starts from the clamp level and settles at code 1 to 36.5 uA within 3.3 us of the enable.

An earlier note suspected the time steps, because a 50 us slice of a sample gave other low-code currents than the full record.
That slice was run with plain ngspice, without the start-up file that signoff writes (ngbehavior=hsa), and so drew a different mismatch sample.
A rerun with that file gives the same currents as the sign-off run.

Anodic-to-cathodic mismatch
---------------------------

The mismatch bench at code 31 gave a mean less 3 sigma of -3.51% and a mean plus 3 sigma of +3.70% over 30 samples, against 2.5% (full sign-off run, tt).
A copy of the mismatch bench that also prints the held voltages, the sense voltages and the resistances, run over the same 30 samples at tt, split the spread as below (1 sigma).

.. list-table::
   :header-rows: 1

   * - Term
     - First cut
     - With xpreset
     - Larger pairs and loads
   * - Sink amplifier offset
     - 1.51 mV
     - 1.51 mV
     - 0.90 mV
   * - Source amplifier offset
     - 1.84 mV
     - 2.10 mV
     - 1.04 mV
   * - Sink held voltage at enable
     - 0.35 mV
     - 0.039 mV
     - 0.044 mV
   * - Source held voltage at enable
     - 1.09 mV
     - 0.053 mV
     - 0.100 mV
   * - RSP against RSN
     - 0.29%
     - 0.27%
     - 0.29%
   * - Anodic against cathodic current
     - 1.20%
     - 0.84%
     - 0.51%

The held-voltage errors followed the amplifier offsets (correlation 0.99 and 0.94).
With x1 driven towards a rail by the offset while disabled, its swing at enable reached the held node through the gate-drain capacitance of the input device, which is larger on the 6 pF flying hold.
The preset above removed that term, and the spread fell to -2.54% and +2.48% at 3 sigma, still without margin.
The amplifier offsets are about twice the 0.83 mV (1 sigma) that the plan allows each amplifier, and the kit's model explains them.
In the combined library that sign-off loads, each 5 V transistor gets one threshold term per instance (delvto), with a sigma of 12 mV um over the square root of W L for the PMOS and 8.2 mV um for the NMOS, the same in every size bin, and two devices differ by sqrt(2) times that.
An earlier reading of this note counted a second NMOS term, which only the libs.ref model files carry, and those are not what is simulated.
The mirror loads of the first cut (100 um2) therefore gave as much offset at the input as the pairs on the sink (0.93 against 0.85 mV, the NMOS load reaching the input at its gm ratio of about 0.8) and about twice as much on the source (1.51 against 0.82 mV, a PMOS load at 12 mV um against an NMOS pair of 200 um2).
Together these terms give 1.26 and 1.72 mV, against the 1.51 and 1.84 mV measured.
The input pairs and the mirror loads were enlarged at the same W/L, so their operating points did not move (sink: pair 56/14 with four fingers, load 20/20; source: pair 40/20 with four fingers, load 40/10).
The same 30 samples then gave -1.52% and +1.53% at 3 sigma, with the amplifier offsets at 0.90 and 1.04 mV, against 0.77 and 0.86 mV estimated from the threshold terms of the pairs and loads.
These figures come from a copy of the mismatch bench that printed these terms, run with `signoff sim ... --corner tt --samples 30 --schematic`. The mismatch bench now prints the same terms itself, and `make mismatch-split` runs it.

Phase margin of the larger input pairs
--------------------------------------

With the larger input pairs the phase margin at tt fell from 77 to 62 degrees on the sink and from 81 to 54 degrees on the source (loop).
On the source, most of it came from the FB select switch, a PMOS of W 0.5 and L 1 with about 15 kohm on, in series with the 1.5 pF gate of the new input device, a pole near 7 MHz against a crossover of 1.75 MHz.
The FB switches are now W 1 (sink) and W 2 (source), and the margins at tt are 63 and 66 degrees, with settling and the held-voltage steps unchanged (settle).
The wider switches leak more from the held node while the loop is disabled, which the droop rows judge.

Linearity bench time
--------------------

The linearity bench took about 520 s of CPU a sample against the plan's 120 s.
It stepped the code every 25 us and enabled and disabled both loops in each window, and each of the 15 switching edges of a window cost about 60 time points, because the non-overlap and enable delays inside the blocks switch for tens of ns after each control edge.
The bench now counts through the codes twice, once with the sink loop held on and once with the source loop held on, so the loops switch once in the run and each window has only the edges of the DAC bits, TRK and three flying-capacitor cycles.
A truncation-error tolerance of 20 in place of 7 removes another 40% of the time points. It moved the sink current at codes 0 and 1 by up to 0.9 uA (0.02 LSB) and at every other code by less than 0.01 uA at tt.
The source codes moved by up to 1.9 uA (0.04 LSB) between the two tolerances, which is the size of the numerical noise of the flying hold in this record.
With the larger amplifier pairs and the extracted core, the 10 samples at tt gave at most 0.19 LSB of INL and 0.14 LSB of DNL on the sink and 0.21 and 0.16 LSB on the source, in a single-bench run (`signoff sim signoff/felstim.toml linearity --corner tt`) made before the first stage of each amplifier was preset while disabled.
The whole sign-off run of commit 9d60ebf, with the preset, gave 0.13 and 0.11 LSB on the sink and 0.14 and 0.11 LSB on the source, which are the figures of the README and the datasheet.
The bench still takes more than its 120 s a sample, see signoff/pending.

Drawn core
----------

The first drawings of the core failed their checks as follows, each fixed in the layout script.

* Overlapping via stacks drew the same cut twice, which made cuts that were not rectangles (thousands of KLayout errors). The stacks now sit on one grid for the whole cell and repeated cuts are skipped.
* Fingers 15 to 20 um wide were more than 15 um from their only tap strip (Magic's latch-up rules). Each row now has a second tap strip on the gate side, joined at the row ends.
* The metal3 gate stubs of the NMOS row stopped short of their via2, so the gates were open and the vias not enclosed. Each stub now runs past its via at both ends.
* Vertical metal4 runs crossed horizontal metal4 runs and shorted gp to FBN. The vertical legs moved to metal3.
* A metal2 connector 0.1 um from a capacitor terminal shorted the first-stage output of the sink amplifier to VSS. The capacitors moved above the connector rows.
* A 0.05 um gap between the series bar and the head strap of RSN left its middle node open. The bar now overlaps the strap.
* After the amplifiers were enlarged, the passives ended up right of the riser column and the core grew to 133,000 um2. They now sit under the riser column (103,600 um2 at that step).
* With the passives moved, the metal2 run from each jog to its passive stopped 0.3 um short of the via when the passive lay to the left, so eight links were open while DRC stayed clean. The run is now drawn between the lesser and the greater of its two ends.

Held-voltage step on the extracted core
---------------------------------------

The first extracted core moved the sink held voltage by -10.3 mV and the source held voltage by +2.5 mV at enable (settle, tt), against -0.25 mV on the schematic and a limit of 1.55 mV.
The extraction put 21 fF between VHN and the delayed enable of the sink amplifier (endn), and 8 fF between VHP and its own, on neighbouring metal2 tracks of the routing channel, and endn swings 5 V at every enable.
Each held input now has a track of its own with an empty track on either side, its coupling to any switching net is below 6 fF, and the steps on the extracted core are -0.51 mV and -0.41 mV at tt.

Held voltage after the loop is disabled
---------------------------------------

On the extracted core the second pulse of the pulse bench, which reuses the sample of the first, ran 6.5% low on the anodic phase and 5% low on the cathodic phase at tt.
The held voltages were recorded over the run, and each disable moved its hold: the sink by -14.5 mV and the source by 17.8 mV.
The settle bench judged only the enable, so it now disables the loop as at the end of a phase and prints the held voltage after the whole cycle (rows held_cycle_sink and held_cycle_source).
There were two causes.

* The switched input of each amplifier (gfb), which is joined to the held node while the loop is off, lay on a routing track beside switching enables, with about 25 fF to each. It now has a track of its own between two empty ones, as the held inputs have.
* The output clamp followed the enable at once, so the sink output collapsed and FB fell before the FB switch, driven through three gates and 170 fF of wiring, had opened, and gfb carried FB's low voltage onto the hold. The clamp now follows the delayed enable that already times the input switches, so the output holds for some tens of ns while the FB switch opens.

The cycle now moves the sink hold by -1.0 mV and the source hold by -3.0 mV on the extracted core at tt (-0.5 and -0.9 mV on the schematic), and by -1.86 mV (ss_cold) and -4.13 mV (ff_hot) at worst over the corners of the whole sign-off run.
Both miss the 1.55 mV of their rows, after three attempts (the held tracks, the switched-input tracks and the delayed clamp).
On the source the delayed enable and the gate of the FB switch both rise beside gfb at disable (2.6 fF each), and that charge joins the flying hold when the input switch closes.
The next step is to keep gfb away from every switching net inside the device rows as well, or to let the disabled input settle on the held node before the enable is released.
Both rows stand in signoff/pending. A pulse that reuses its sample within the 1 ms age limit carries this shift, and the second pulse of the pulse bench still meets the full-scale and imbalance rows.

Edge figures set by the step size
---------------------------------

The pulse bench reported a peak contact current of 1.50 mA at tt, where a run with trtol 1 gave 3.04 mA, and its contact extremes and imbalance moved by up to a quarter of their limits with the time-step settings.
The sequencer's output buffers switch in under a nanosecond, and the default step control stepped over them, so the skew between the SA, SC and SRH edges, which sets the spike at the contact, came out of the step history.
The pulse bench now steps each steering edge at 0.2 ns for 20 ns from its clock edge, through idle pulse sources whose only job is to place time points, and its edge figures agree with the trtol 1 run (peak 2.99 mA).
Those sources sit on the clock edges that the bench's ENABLE edges lead to, and must move with them.

Bench CPU time
--------------

The pulse, iq and mismatch benches stay above the plan's CPU budgets (about 119 s, 53 s and 47 s at tt against 60, 30 and 30 s, the mismatch figure from a quiet machine before the third round below, which measured 68 s and then 53 s with one other run beside it).
In the pulse bench the 16-cycle sample sequence takes half of the Newton iterations, at about 27 time points for each of its 64 PHI edges, and the four 90 us phases are limited by the 200 ns step ceiling.
These attempts were run at tt and compared with the figures of the unchanged bench:

* A larger step ceiling, a charge tolerance of 0.1 pC, or xtrtol 2 in place of 7 each moved the pulse figures by 10 to 25% of their limits, and the flying-hold voltage at the end of the sample by up to 0.35 mV in either direction.
* A step ceiling of 400 ns in place of 100 ns moved an_cat_pct of the mismatch bench by 0.12 %-points.
* A larger iteration limit and device bypass saved nothing.
* The KLU solver factors these matrices in about half the time of Sparse and changed no figure, so the three benches now use it. The iq bench, whose figure is a mean supply current, also takes xtrtol 20 and a charge tolerance of 0.1 pC, which moved vdd_ua by 0.02%.

A third round of attempts was run on 2026-12-23 at tt, each deck against its unchanged form under the same machine load:

* A truncation-error tolerance of 20 in the mismatch bench took its ngspice time from 68 s to 53 s and moved an_cat_pct from -0.042% to -0.052% without mismatch. It is now in the bench.
* KLU in the linearity bench, which had been left on the Sparse solver, took a sample from 312 s to 244 s of CPU with every INL and DNL figure unchanged to the fourth digit. It is now in the bench.
* Gear with a truncation-error tolerance of 20 in the iq bench was slower (104 s against 88 s) and moved the mean source contact current by 20 uA, so it was dropped.

A cheaper sample sequence is the remaining lever, for example a shorter sample sequence in these benches or lighter drivers of the sequencer's outputs, and each would change what the benches show of the product. The budgets stand in signoff/pending.

Deck names of the gm/ID sweeps
------------------------------

A run of .ci/run stopped in `make gmid` with "ngspice failed for nfet_01v8 L=0.5", and the log of that sweep was the deck of L 0.15.
The script named each deck by replacing the suffix of its stem, so nfet_01v8_0.15 and nfet_01v8_0.5 both became nfet_01v8_0.sp, and the two parallel sweeps could overwrite each other's deck.
Each sweep now has a stem with the length after an l and a deck named by appending .sp to it, and a test checks that every device and length gets a deck of its own.

Sequencer refusals at the end of a pulse
----------------------------------------

The testbench with its reference model of the sequences failed 9 of its checks on the RTL and on the gates, in two faults of `stim_ctrl`.

* A phase that rose less than 6 us after the ENABLE of a closing phase fell was judged against the old pulse, because the pulse was marked closed only when the closing phase left the contact, about 5.5 us after its ENABLE fell. Four 60 us phases with 1 us gaps gave 60 us cathodic against 120 us anodic and left the pulse open. The pulse is now closed on the clock that accepts its closing phase.
* SAMPLE and ENABLE seen on the same clock were both served, because each decision used the state of the clock before, and the sample sequence then ran through the open pulse (TRK high with a loop enabled for 520 clocks). An accepted phase now wins that clock, and the sample waits until the pulse is closed.

Both RTL and gates then gave 0 failures of 1135 checks.
Icarus 13 rejects unpacked structs, queues of class handles and queue arguments to functions, so the reference model keeps one queue a field.

Fit of the loop gain
--------------------

The first model fit took the loop gain from the slope of the sense voltage between held voltages of 310 and 160 mV, and stopped at tt with a slope of 1.0000083 on the source side.
Above a loop gain of about 1e4 the slope is set more by the small change of the input offset with current (1.2 uV here) than by the gain.
The fit now takes an infinite gain where the slope reaches 1, and the offset at full scale absorbs the rest, so the model meets the converter's operating point at full scale exactly.

Noise analysis
--------------

The first noise deck stopped with "ac input not found", since the held-voltage sources had no AC value, and each now has `ac 1`.
The direct Newton solve of its operating point failed at tt and ss_cold before gmin stepping converged, which doubled the CPU time, and `.option noopiter` starts from gmin stepping with the same result.
A noisy 10 kohm source resistance on the held nodes added 62 pA/sqrt(Hz) of white noise, a second copy of the sampled kT/C noise that the model adds by hand, so those two bench resistors are noiseless.
The kit gives the fully-on nfet_g5v0d10v5 enable switches and the sink FB select switch a negative channel noise, about -2% of the noise power at tt and -4% at ss_cold. A diagnostic copy with those switches replaced by their on-resistance read 1.4% higher at tt, and the figures are kept as ngspice gives them.

Drift of a pulse train on one sample
------------------------------------

Three full-scale pulses on one SAMPLE, with 90 us phases and 50 us between pulses, drifted by -0.29% a pulse on the cathodic side and -1.09% on the anodic side at tt, and the sixth phase ended 2.59% low (train, tt, with the sequencer before the refresh).
Each enable and disable of a loop moves its held voltage (rows held_cycle_sink and held_cycle_source), and nothing restored the holds between pulses.
The sequencer now refreshes both holds from the latched code after every pulse, with 4 flying-capacitor cycles, and the same run drifts by -0.005% to +0.001% with every phase within 0.42% of 1.5 mA at its end (train, tt).

Falling ENABLE on the clock that a phase starts
-----------------------------------------------

Reading the phase queue while the second waiting slot was added showed that a falling ENABLE was lost when it arrived on the clock on which its waiting phase started.
The fall was recorded in the waiting slot while the same clock copied the slot's old state into the running phase, so that phase would have run to the 100 us cut.
No run had shown it, because no testbench case let an ENABLE end during its own wait.
The fall now goes to the latest phase whose ENABLE is still high, and a slot that moves up or starts on that clock takes the fall with it.

Held nodes of the settle bench
------------------------------

The settle bench held VHN and VHP of both of its cores on two shared 9.8 pF capacitors, while the flying hold's CH is 6.0 pF.
Each core now has held nodes of its own on capacitors of the real sizes (10.1 pF to VSS and 6.0 pF from VHP to VDD), and at tt the source step at enable moved from -0.23 to -1.13 mV at code 1 and the source shift after a whole enable and disable from -3.0 to -5.2 mV (settle, tt).
About 0.5 mV of the change at code 1 comes from separating the nodes, where the other core's enable had partly cancelled the step, and the rest from the smaller capacitor.
The step still meets its 1.55 mV row, and the shift after a whole cycle, already a listed miss, now stands at its new figure in signoff/pending.
The hold refresh after every pulse removes that shift from the next pulse.

VDD current at the release of the supply guard
-----------------------------------------------

With the sequencer's gates in the power-up bench, the XSPICE events forced fine time steps, and the VDD peak read 1.9 mA against the 1 mA of its row, where it had read 0.019 mA.
A run of the old bench at a 1 ns step gave the same 1.9 mA, so the old figure came from a 200 ns step that stepped over the edge.
The peak lasts about 2 ns at the guard's release (107.8 us) and carries about 4 pC, drawn by the eleven shifters (0.1 mA each) and the guard's output inverters as they switch.
The row guards against a crowbar through the bridge, which would last, so its figure is now the largest VDD current averaged over 100 ns, 0.13 mA at tt, and the instantaneous peak is printed beside it (powerup, tt).

Contact beyond VDD at the closing cathodic edge
-----------------------------------------------

At the start of the closing cathodic phase of an anodic-first pulse, the contact reached 5.66 V at ff_hot (long_phase, anodic first, with VDD at 5.5 V), which puts 5.66 V between gate and source of the on PMOS of SC.
Before that edge E_STIM floats 1.65 V above E_RET on the electrode capacitor, and at 1.6 mA the contact then settles only 17 mV inside VDD.
The old bridge closed SC while DC still held SNK at VDD, so E_STIM was lifted to VDD and sat there while SRH drove the electrode current back through SC, and the fast turn-off of DC then kicked the contact by a further 0.1 V.
Three smaller excursions added to it: DC closing at a phase end while SC was still on, the outgoing return opening about 0.2 ns before the contact conducted, and the idle loop nodes floating, so that SNK went to -0.09 V at the switching edges.

The bridge now moves each loop onto the contact through a soft dump and a soft return, each a small switch in series with 1.6 kohm of generic poly.
The main dump opens over 5 to 7 ns, the contact closes once the main dump is seen off, the old return stays closed until the contact is seen on, and the main return closes once the soft dump has let go.
At a phase end the soft dump takes the loop current at once and the main dump closes after the contact is seen off, and an idle loop stays parked in its dump.
The contact now approaches the rail from inside, and in three attempts at ff_hot the largest switch gate-source voltage (long_phase, both orders) went from 5.597 and 5.661 V to:

* soft returns and a slow release of the main dump: 5.600 and 5.590 V,
* with soft dumps at the phase end and a slow release of the return: 5.594 and 5.533 V,
* with the contact closing on the main dump seen off, the old return held until the contact is on, and the loops parked: 5.5035 and 5.5022 V.

What remains is 1 to 3.5 mV of gate-edge coupling onto E_RET and the parked loop nodes while they sit on a rail with no current through them, so switch_gate_source and long_phase_gate_source stand in signoff/pending.
The switch gates themselves overshoot their rails by up to about 0.15 V at their own edges (the PMOS of SA, seen in a diagnostic copy with probes), which no row judges yet.
The bridge costs about 40% more CPU in the pulse bench and twice as much in the long-phase bench, and the switch resistances, steering charge, phase width and end-of-phase rows still hold at ff_hot.

CPU against the table of the whole of CI
----------------------------------------

The plan now budgets the whole of CI at 10,000 CPU seconds, with 250 s a run for the pulse bench, 400 s for the train, 60 s for iq and powerup, 200 s a sample for linearity and 55 s a sample for mismatch.
Timed with `/usr/bin/time` around `signoff sim signoff/felstim.toml BENCH --corner tt` on 2026-12-23, with up to four such runs side by side, the benches took 147 s for the two pulse runs at tt (5 V and 4.5 V), 108 s for the train, 26 s for iq, 22 s for powerup, 49 s for the two long-phase runs, 156 s for two linearity samples and 35 s for two mismatch samples (`--samples 2`).
The linearity and mismatch samples take less than half of their earlier figures. The cause was not studied, and their INL and DNL figures match those of the whole run of commit 9d60ebf to the second decimal, with an_cat_mismatch 0.01 %-points apart. The older budget rows of signoff/pending are met and were removed.
The whole of .ci/run on a fresh clone of commit 2e4d496 took 3,660 s of CPU and 549 s of wall time on 8 cores.
With the contact matrix, the whole of .ci/run on a fresh clone of commit 6a35ae2 took 6,217 s of CPU and 1,203 s of wall time on 8 cores, within the 10,000 s of the table. Timed at tt in the same way, the pulse bench took 385 s for its two runs, the train 275 s, iq 66 s, powerup 88 s, the two long-phase runs 135 s, discharge 187 s, neighbour 12 s, guard 18 s and bridge 97 s (221 s at ff_hot, and 110 s at tt once its measurements became loops over the contacts). Bridge, discharge, powerup and iq stay above their own lines and stand in signoff/pending.
With the compliance detectors and the gang, compliance flag, detector and interleave benches, the whole of .ci/run on a fresh clone of commit cbbbcbc took 7,056 s of CPU and 1,350 s of wall time on 8 cores. Timed at tt in the same way, the gang bench took 30 s, the compliance flag bench 29 s, the detector bench 1.5 s, iq 58 s, powerup 73 s, the pulse bench 398 s for its two runs and the interleave bench 441 s, which is above its 400 s and stands in signoff/pending.
A second whole run on a fresh clone of commit 54c1188 gave the same figures in 8,080 s of CPU and 1,787 s of wall time, with the fault reruns taking 761 s of wall time against 443 s before. A third whole run on commit 19094a4, with the same circuits and benches, took 11,564 s of CPU and 2,330 s of wall time, above the 10,000 s of the table. Just after it the gang bench alone took 40 s of CPU at tt against 30 s earlier in the day and the compliance flag bench 32 s against 29 s, so the host itself ran slower. The cause was not studied further, and the total stands in signoff/pending.
The plan's table now totals 8,000 CPU seconds, built from a whole run of commit c389d28 (9,024 s), with 60 s a run for the bridge, 150 s for discharge, 90 s for iq and powerup and 600 s for interleave.
Against it the figures above for iq (58 s), powerup (73 s) and interleave (441 s) are within their lines, and their rows left signoff/pending. Bridge and discharge stay above theirs.
A fourth whole run, on a fresh clone of commit 3c2be67 with an empty HOME, with the circuits and benches of c389d28, gave the same figures (exit 0, driver_core SIGNOFF PASS, felstim SIGNOFF OPEN with 59 of 63 rows and 6 of 6 faults caught) in 3,844 s of wall time and 20,250 s of CPU (user time, with 153 s of system time). The fault reruns took 1,307 s of wall time.
On the same host, with nothing else running, the gang bench alone took 113 s of CPU at tt against 30 and 40 s before, so that host ran about three times slower than the one the table was built on. At its speed CI would take about 2.8 hours on two cores, beyond its two hours.

Gate order of the contact cells
-------------------------------

The first contact cell drove the PMOS gate of SA and SC from its interlock gate and the NMOS gate one inverter later, the reverse of the single bridge.
At the steer of an anodic-first pulse the falling PMOS gate then reached the contact before the rising NMOS gate, and the contact went 22 mV below VSS, where the bridge had kept it within 3.8 mV (pulse, tt, the masks held at E0 and the case).
The interlock gates now drive the NMOS gates (NOR3 of the active-low control, the STIM complement and the other switch's NMOS gate), and each PMOS gate follows through an inverter, so the two gate edges cancel on the contact as before.
The same run then gave 0.46 mV below VSS.

Return hold at a swap
---------------------

Once the sequencer releases the returns after every pulse, the bridge's hold, which kept a return closed until the new contact was seen on, would also hold a released return for good.
The first cut held the return only while the other return was requested, which raced with the request edges at a swap, since the old request falls as the new one rises.
At the closing anodic steer the case was left floating for a few ns and went to 5.035 V (long_phase, tt).
The hold is now cleared once neither return has been requested for two delays, which a swap never lasts, and the case stays within 2 mV of VDD at that edge.

Bridge bench CPU
----------------

The switch bench holds seven whole contact matrices, one for each set of switch states, and its first cut also ran the 40 ns shifter edge and the 1.2 ms VDDL ramp of the supply guard with every matrix in the circuit.
It took 786 s of CPU at tt against the 20 s a run of the plan's CPU table.
A transient from rest in place of the operating point was slower (444 s) and had not settled after 300 ns, with 0.9 uA still charging an idle contact.
The shifter and the guard now run in a bench of their own with one matrix as the shifter's load (18 s), and the switch bench takes one operating point of the seven matrices (97 s), which stays above its line of the table and within the total.

Contacts left floating between pulses
-------------------------------------

The single bridge kept its last return closed between pulses, so the contacts were never left floating.
The returns are now released after every pulse and the contacts float for one clock before DIS, from the end of DIS to the next steer, and whenever BUSY_IN holds DIS off.
Each switch that opens onto a floating contact leaves its channel charge there, and the contacts of the group share it through their electrodes (about 14 pF in all, from the step it gives).
At tt the main RH switch lifted the case and E0 by 28 mV above VDD at the release, the RL switches closing for DIS kicked a case at VDD by a further 20 mV, and the RL switches opening at the end of DIS left the contacts 55 mV below VSS until the next steer (long_phase, tt).
Three attempts were made:

* The soft return of a released return is held for about 80 ns after the main one opens, so the channel charge of the main switch drains through 1.6 kohm to its rail. This took the level left after the release from 22 to 7 mV, but not the 28 mV peak, which comes within 3 ns. It is kept.
* DIS closed the soft returns first and the main ones two delays later. The discharge current of the electrode then split across the two soft paths and put the case 54 mV below VSS for those delays, worse than the kick it removed. It was taken out.
* DIS closed the soft return of the case alone first, to bring the whole group down together before the main switches close. A cathodic-closing pulse leaves E0 about 60 mV below the case, and E0 then went 61 mV below VSS. It was taken out.

The largest switch gate-source voltage is now set by these floating contacts, 5.058 V at tt and 5.557 V at ff_hot (pulse), and switch_gate_source and long_phase_gate_source stay in signoff/pending with these figures.
The contact rows (0.3 V) hold with a wide margin.

Held voltage after the loop is disabled, fourth attempt
-------------------------------------------------------

With the core redrawn for its current straps, we tried once more to keep the charge on the switched input (gfb) out of the holds at disable.
A half-size dummy on gfb, driven by the complement of the FB switch's gate, takes back the channel and overlap charge that the FB switch leaves there as it opens.
On the schematic the dummies moved the cycle shift from -0.52 to +0.33 mV on the sink and from -1.54 to +0.46 mV on the source (settle, tt).
Drawn (source dummy W 0.6 L 1 on a new inverter, sink dummy W 0.5 L 1), the source shift fell from -5.2 mV to within +-1.3 mV at tt, but reached +2.41 mV at ss_cold and -2.18 mV at ff_hot, and the sink shift grew from -1.86 to -2.16 mV at ss_cold.
The enable step of the source grew from -1.41 to -1.78 mV at ff_hot, past the 1.55 mV of held_step_source, which was met.
A source dummy on EN, without the inverter, left the shift at -6.0 mV at ff_hot and the enable step at -1.67 mV.
The residual moves by about 2.5 mV between codes 1 and 31 at each corner, which no fixed charge cancels.
Neither dummy was kept, so the core is as before and both rows stay in signoff/pending with the figures of the whole run.
The hold refresh after every pulse still keeps the shift out of the next pulse.

Compliance detectors referred to the wrong rail
-----------------------------------------------

The first detectors tripped with the sink gate 1.35 to 1.56 V below VDD and the source gate 1.21 to 1.28 V above VSS, midway between the gate in regulation and the amplifier's rail on slow gate ramps (detector).
On a full-scale phase from E0 to E1 at 4.5 V the current was 2% low 3.8 to 6.8 us before either flag rose (compliance_flag, every corner).
As the electrodes charge, the loop holds the current only while the gate stays within about 0.4 V of its value in saturation, and the gate reaches the rail only after the current has already fallen.
At tt the sink gate regulated at 1.46 V, stood at 1.64 V at 1% low and at 1.85 V at 2% low, and these gate voltages moved by under 0.07 V over the corners, while VDD moved by 1 V.
Each detector now compares its gate with a long device of the output device's own type on the output device's own rail, an NMOS from VSS for GN and a PMOS from VDD for GP, so the trip follows that device's threshold.
The trips now lie at GN of 1.59 to 1.69 V and VDD-GP of 1.99 to 2.02 V, and the flags precede the 2% loss by 1.8 to 3.4 us (detector and compliance_flag, every corner).

Compliance detector trips at the crossings
------------------------------------------

At the crossings of the operating ranges the sink trip reached 1.772 V (ss_passives_low) and 1.529 V (ff_passives_high), and the source trip 1.915 V (ff_passives_high), outside the windows of detector_sink_trip and detector_source_trip (make crossings, Operating-range crossings).
The sense devices run at about 0.9 V of overdrive in strong inversion, so their trip moves with mobility and temperature more than the gate of the output device that they watch, whose overdrive is about 0.45 V.
At every crossing each trip still lies between the output device's gate in regulation and its gate at 2% low, and the flag comes at least 0.96 us before the 2% loss (compliance_flag).
No fix has been made yet. A trip that follows the output device's overdrive as well as its threshold would mend it, and the rows stand in signoff/pending.
