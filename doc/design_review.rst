Design review
=============

The plan was reviewed twice before design work, each time by working concrete cases through it. The table keeps each finding with its failing case, severity, the fix and the test or run that covers it. Figures name the run that made them; "not yet run" gives the reason.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Varactor source and drain on the tank common mode put the C-V step above the top of vtune (about 2.0 V onset at ff_cold), so large swing reached only a quarter of the change.
     - high
     - The varactor is AC-coupled through cap_mim_m3_1 with its channel held near 0.3 V from the bias block, gate on vtune.
     - ``varactor`` bench at every corner: half-capacitance vtune 0.80 to 0.92 V, margins of at least 0.60 V to each end, and a large-signal change of 3.5 steps. ``span`` bench at every corner.
   * - 2
     - One MIM per bank bit broke the binary ratio over the cap corners (127 to 128 step of 0.31 LSB at cap high, 1.75 LSB at cap low).
     - medium
     - Bit k is 2^k unit MIMs per side. Each unit also has its own switch, because the kit's nfet model adds fixed body resistors per device and one wide switch per bit gave a 1.68 LSB step.
     - ``bank`` bench: 63 to 64 and 127 to 128 steps of 1.05 to 1.07 LSB at all four corners (rows ``bank_step_63_64``, ``bank_step_127_128``).
   * - 3
     - An off bit was budgeted as adding nothing, which left the 255-code range 22% short.
     - high
     - The unit is sized on the on-minus-off step and the off-state (about 1 pF) is budgeted inside C(0).
     - ``bank`` bench prints C_on, C_off and their ratio per bit at every corner; ``freq`` bench at every corner.
   * - 4
     - Trimming for 0.78 V at code 127 left code 0 above 1.1 V at tt and code 255 below 0.55 V at ss_hot.
     - high
     - Trim is chosen per process at 1.8 V and 27 C from the amplitudes at codes 0 and 255, centring their geometric mean on 0.78 V.
     - ``amplitude`` bench (trim search, then codes 0, 127, 255 at the corner, with the margin to both window edges) and ``tests/test_trim.py`` on an asymmetric table. Clean-clone CI run of 2026-12-22: still open, 0.296 V at ss_hot code 255 and 1.159 V at ff_cold code 0. The bank Q at code 255 is 71 at ss_hot against 150.
   * - 5
     - A 70 degree lead at 2 GHz left too little gate drive to switch the coupling pair at 1.27 GHz.
     - medium
     - Lead of about 60 degrees at 2.05 GHz, coupling pair at about 0.35 of the tail.
     - ``coupling`` bench after the reference's Section VI, three C_h values from 1.2 to 2.2 GHz: 61.3 deg at 2.05 GHz at tt, but 53.6 at ss_hot and 56.6 at ss_cold, so row ``coupling_lead_2g05`` is open. The fundamental of the coupling current at codes 0 and 255 is not yet run, because the amplitude bench does not yet probe it.
   * - 6
     - One count at 512 cycles was coarser than the smallest bank step, so a search could end two codes off.
     - medium
     - Both edges of div16 are counted and a bit is kept while the count is at least the target.
     - Icarus bench ``tests/logic/band_search_tb.sv``: 1.1-count steps at codes 127/128 and 200/201, target near either code, 16 start phases each. The model search over 64 targets is not yet built.
   * - 7
     - A stopped divided clock gave code 0 with done high.
     - low
     - A window-done toggle returns through two flops and error rises with done low if it is 8 reference cycles late.
     - Icarus bench: clk_div held low from the start, and stopped in a window, in a wait and in the last window.
   * - 8
     - Kind models has no DRC, LVS or extraction, so a layout fault could not fail there.
     - medium
     - The drawn core gets its own configuration of kind analog.
     - Not yet run, because the core is not drawn yet.
   * - 9
     - The CPU budget left out the planted faults.
     - low
     - Faults are aimed at short benches.
     - Not yet run, because no fault is planted yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - One synchronised gate for both edge counters makes every count even, so at ff a target of 1793 edges near 1.40 GHz could end two codes off in about 15% of gate phases.
     - medium
     - The rising-edge and falling-edge counters have their own two-flop gate synchronisers, each on its own edge, and their counts are added.
     - Icarus bench: ff-like table with 1.73 MHz steps, target 1793 edges, 32 gate phases, all within one code.
   * - 11
     - A search started together with en lost part of its first window while the oscillator started, and ended at 127 instead of about 134 with done high.
     - medium
     - The first wait is 20 reference cycles (4,177 cycles in all at 512-cycle windows), and the port table states that start must not precede en.
     - Icarus bench: clk_div starting 300 ns after start, at 4 phases, all within one code with done high.
   * - 12
     - Off bank switches with their nodes at vdd swung to about 2.4 V across 1.8 V devices at 1.98 V and 1.1 V differential peak.
     - high
     - Off switch nodes are biased at vsw (about 0.6 vdd) through a driver on that rail, and vsw is bypassed by 2 pF in the bias block.
     - ``bank`` bench large-signal run at code 0, 1.1 V peak: switch nodes 0.52 to 1.65 V, peak Vdg and Vdb 1.65 V at ff_cold against 1.95 V (rows ``bank_peak_*``). The bench feeds vsw from its own 0.6 vdd source through 20 kohm; with the bias block's PMOS rail, vsw at ff_cold is estimated from the gm/ID table near 1.1 V against 1.19 V in the bench, which was not simulated.

Own findings
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - At the major carry the 127 to 128 step is about 23 MHz (some 15 LSB) in large signal, where the bank bench's small-signal step is 1.06 LSB, so the varactor covered only 0.36 steps at code 127.
     - high
     - vsw is now a diode-connected PMOS instead of a divider, which doubled the span at tt (0.72). The rest is open.
     - ``span`` bench at every corner, clean-clone CI run: 0.38 (ss_cold) to 1.39 (ff_cold) steps at code 127; row ``varactor_span`` is pending.
   * - 14
     - A bank with one switch per unit (510 devices with body nodes) made each whole-macro transient five times slower.
     - medium
     - Bits 3 to 7 use one 96 um switch per 8 units.
     - ``bank`` bench gave the same steps and C(0); whole-macro benches at every corner in the full run.
   * - 15
     - With div16 taken straight from the macro's analog output, the band search RTL in d_cosim lost its edges and timed out at the first collection.
     - medium
     - The bench samples div16 into the RTL with an XSPICE flip-flop at 2 GHz.
     - ``search_tran`` at tt: 2 correct decisions in the clean-clone CI run.
