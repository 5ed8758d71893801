Mismatch
========

The linearity and matching rows rest on the kit's per-instance mismatch.
Each res_high_po, res_generic_po and MOSFET instance draws its own deviation, scaled by the inverse square root of its area, and copies made with m share one draw.
We therefore repeat instances where matching matters, and checked that every device class of the linearity and mismatch benches varies from sample to sample.

Draw of each device class
-------------------------

benches/mismatch_classes.sp holds the circuit of the mismatch bench and prints the body resistance of two DAC unit resistors (the res_high_po body, without its heads), the resistance of one segment of each sense resistor, and the threshold of both input devices of the sink amplifier, at three seeded samples.
The run was `make mismatch-classes` (`signoff sim analysis/felstim_analysis.toml mismatch_classes --corner tt --samples 3 --schematic`) on 2026-12-22, at tt.
It needs the schematic, because the extracted core renames its devices.

.. list-table::
   :header-rows: 1

   * - Device
     - Nominal
     - Sample 1
     - Sample 2
     - Sample 3
   * - Body of DAC unit XRL0A, res_high_po (ohm)
     - 4785.5
     - 4791.2
     - 4785.2
     - 4777.1
   * - Body of DAC unit XRL0B, res_high_po (ohm)
     - 4785.5
     - 4796.6
     - 4769.5
     - 4772.9
   * - RSN segment 1, res_generic_po (ohm)
     - 206.75
     - 205.91
     - 206.47
     - 207.57
   * - RSP segment 1, res_generic_po (ohm)
     - 206.75
     - 206.10
     - 207.71
     - 206.07
   * - Sink amplifier xin1, threshold (mV)
     - 1715.4
     - 1713.55
     - 1715.48
     - 1713.85
   * - Sink amplifier xin2, threshold (mV)
     - 1715.4
     - 1713.63
     - 1715.02
     - 1714.31

Every class draws a value of its own in each sample, and the two instances of a class differ within a sample.
Note that the installed kit sets the body mismatch of res_high_po to 0.0206 (its model file says it was 0.0355 before), so the DAC matches better than the older figure suggests.

Split of the anodic-to-cathodic spread
--------------------------------------

Beside its row's figure, the mismatch bench prints, for each sample, the error of each hold against the DAC, the offset of each loop between its held voltage and its sense node, and the ratio of the two sense resistors.
No row judges these terms. `make mismatch-split` runs the bench over the 30 samples of its row and prints the sigma of each term.
The history of this split, and the changes that it led to, are in the design failures note on the anodic-to-cathodic mismatch.
