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
     - ``amplitude`` bench (trim search, then codes 0, 127, 255 at the corner, with the margin to both window edges) and ``tests/test_trim.py`` on an asymmetric table. Clean-clone run of 89420d8: 0.632 V (ss_hot, code 127) to 0.998 V (ff_cold, code 255) with the core extracted. The bank Q at code 255 is 77.5 at ss_hot against 150 and stays pending (finding 21).
   * - 5
     - A 70 degree lead at 2 GHz left too little gate drive to switch the coupling pair at 1.27 GHz.
     - medium
     - Lead of about 60 degrees at 2.05 GHz, coupling pair at about 0.35 of the tail.
     - ``coupling`` bench after the reference's Section VI, three C_h values from 1.2 to 2.2 GHz: 61.3 deg (ss_hot) to 73.6 deg (ff_cold) at 2.05 GHz in the clean-clone run of 89420d8, row ``coupling_lead_2g05`` met after R_b was shortened (doc/failures/core-coupling-lead.md). The fundamental of the coupling current at codes 0 and 255 is not yet run, because the amplitude bench does not yet probe it.
   * - 6
     - One count at 512 cycles was coarser than the smallest bank step, so a search could end two codes off.
     - medium
     - Both edges of div16 are counted and a bit is kept while the count is at least the target.
     - Icarus bench ``tests/logic/band_search_tb.sv``: 1.1-count steps at codes 127/128 and 200/201, target near either code, 16 start phases each. ``search_model`` bench at every corner (clean-clone run of 9d923aa, on the model's tuning table at vdd/2): 64 targets over 1.40 to 1.90 GHz, the counts next to codes 127, 128 and 250 to 255 at 8 phases each, and the longest path at 16 phases, worst code_error 1 at every corner.
   * - 7
     - A stopped divided clock gave code 0 with done high.
     - low
     - A window-done toggle returns through two flops and error rises with done low if it is 8 reference cycles late.
     - Icarus bench: clk_div held low from the start, and stopped in a window, in a wait and in the last window.
   * - 8
     - Kind models has no DRC, LVS or extraction, so a layout fault could not fail there.
     - medium
     - The drawn core gets its own configuration of kind analog.
     - ``signoff run signoff/qlc_core.toml`` in the clean-clone run of 89420d8: DRC, LVS and pex pass, and the planted missing via fails lvs as it must (SIGNOFF PASS).
   * - 9
     - The CPU budget left out the planted faults.
     - low
     - Faults are aimed at short benches.
     - Faults aim at short benches: the coupling-phase fault at ``main_lead_typical`` (one top run at tt), the bank bit-7 fault at ``bank_step_127_128`` (bank bench) and again at ``search_code`` (the model's table turns back at the carry, so the search on the model ends far from its target), and the reversed compare of the search at ``logic_bench``. In the clean-clone run of 9d923aa the faults check caught all four in 242 s.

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
     - ``bank`` bench large-signal run at code 0, 1.1 V peak: switch nodes 0.52 to 1.65 V, peak Vdg and Vdb 1.65 V at ff_cold against 1.95 V (rows ``bank_peak_*``). That rail was replaced under finding 16; the bank bench now takes vsw from the bias block and gives a peak Vdg and Vdb of 0.865 V (ss_hot) in the clean-clone run of 89420d8.

Review of the first landing
---------------------------

The first cut on transistors was read block by block, and the blocks behind its largest misses were simulated alone. The plan was revised for each finding below; the figures come from the clean-clone runs of .ci/run on commits a4f942b and 89420d8 on 2026-12-23, which gave the same figures, unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The bank's off-state pull-up was a PMOS from a vsw rail at vdd less one Vsg, with a gate drive of 0.59 V against a threshold near 0.83 V at ss_cold. The off nodes sat at -0.18 V for over 1 us after a 127 to 128 change and the bank read about 7 LSB high; at tt it took about 500 ns.
     - high
     - Each bit's bias line is pulled to vsw through an nfet whose gate is driven to vdd, and to vss through an nfet on the switch gate. vsw is an nfet follower near 0.4 V at 200 uA with a 2 pF MIM. The bank bench takes vsw from the bias block.
     - ``bank`` bench at every corner, row ``bank_settle`` (127 to 128 and back, 60 ns, 1.1 V peak): 0.015 LSB (ff_cold) to 0.30 LSB (ss_hot) against 0.5. ``span`` bench at every corner. ``search_tran`` judges each decision on the settled frequency of its trial code.
   * - 17
     - With 2.5 nH and a 1.1 pF padding MIM the loaded Rp at code 255 was near 200 ohm, and the amplitude at ss_hot, code 255, was 0.296 V.
     - high
     - 4.5 nH with no padding; wider pairs; the tail is built of unit legs with 2% trim steps, and two legs switched by code6 and code7 raise the current toward code 255, where Rp is about 0.6 of its value at code 0. The coupling tail follows in the same ratio.
     - ``core`` AC bench at every corner, rows ``loop_gain_code0`` and ``loop_gain_code255``: 2.10 and 2.22 at tt, 1.83 and 1.73 at ss_hot, which stay pending (finding 28). ``amplitude`` bench at every corner, trims 8 (tt), 15 (ss) and 1 (ff): 0.632 V (ss_hot, code 127) to 0.998 V (ff_cold, code 255).
   * - 18
     - f_code0 was 1.9565 GHz at ss_cold and f_code255 1.3731 GHz at ff_cold on the schematic, 3.0% and 1.9% of margin before extraction.
     - medium
     - The tank was recentred with the bank and the 4.5 nH coil.
     - ``freq`` bench at every corner: with the core extracted, f_code0 2.010 GHz at ss_hot (5.8% above 1.90) and f_code255 1.333 GHz at ff_cold (4.8% below 1.40); on the schematic (README) 2.073 GHz (9.1%) and 1.347 GHz (3.8%).
   * - 19
     - The clean-clone run took 43 minutes on 8 cores before faults, extraction and the model.
     - medium
     - freq, span and amplitude chain their states in one transient each, holds are 100 to 120 ns, and the largest time step is 10 ps (0.06% in frequency and 0.005 deg in lead against 5 ps, doc/time-step.md). The trim's two trials are one chained run.
     - .ci/run prints the signoff run's time. In the clean-clone run of 9d923aa, which adds the model, the band search on the model, the logic bench, the flow and two faults, it took 2,226 s for signoff/pufquadlc.toml and 8 s for signoff/qlc_core.toml, and 38 minutes for the whole .ci/run, against 30 aimed for and 60 at most (29.7 minutes for the run of 54d6bfa without them). The search_tran bench still starts after the mismatch samples, and it runs its trial codes beside the search and takes its divided clock without the 2 GHz sampler, so it takes about 9 minutes.
   * - 20
     - A 0.6 pF off-state with 0.3 pF elsewhere put C(0) at 0.9 pF, 2.50 GHz at code 0.
     - high
     - Unit MIM of 26.6 fF with 12 um of switch a unit and no padding capacitor. 14 um would put C(0) near 1.35 pF against 1.30 pF (doc/failures/bank-q-code255-4n5.md).
     - ``bank`` bench prints C(0), C(255) and the LSB at every corner: 0.954, 3.397 pF and 9.58 fF at tt; 1.052 to 1.062, 3.986 to 3.987 pF and 11.47 to 11.51 fF at ss; 0.846, 2.868 pF and 7.93 fF at ff_cold.
   * - 21
     - A bank Q of 150 at ss_hot needs about 24 um of switch a unit, which breaks C(0).
     - medium
     - None; row ``bank_q_code255`` stays pending with its best figure after four recorded widths (doc/failures/bank-q-code255-4n5.md), and the amplitude rests on the measured Q.
     - ``bank`` bench at ss_hot: 77.5 against 150.
   * - 22
     - The 127 to 128 residue of about 0.9 fF reads 0.11 LSB at the 8 fF step of ff_cold.
     - medium
     - The resistors of bits 6 and 7 are wide enough that their poly balances the lower bits' resistors at the carries.
     - ``bank`` bench, small and large signal, rows ``bank_step_63_64``, ``bank_step_127_128``, ``bank_step_large_63_64``, ``bank_step_large_127_128``: 0.988 to 1.023 LSB in small signal and 0.993 to 1.037 LSB in large signal over the four corners.
   * - 23
     - The band search's cycle count was stated loosely (4,184 at most, 16 cycles of margin).
     - low
     - The plan states 4,184 at most.
     - ``logic`` bench (the testbench around the model's table at tt, clean-clone run of 9d923aa): every bit kept at 64 window phases on the model's table and at 32 phases on a table down to 1.13 GHz for the slowest window-done return, longest search 4,181 cycles, 0 failures. ``search_model`` at every corner: 4,177 to 4,180 cycles.
   * - 24
     - A large bit switching under oscillation quenched the tank; at ss_hot, loop gain near 1.2, it had regrown only to 0.296 V 70 ns after a 127 to 255 change.
     - high
     - Loop gain of 2 at both ends, bank gate edges of 0.3 to 0.5 ns (two-stage drivers), and benches that chain states fail unless the envelope has settled.
     - ``amplitude`` bench at every corner, row ``amplitude_recovery`` (0 to 127, 127 to 255, 127 to 128, 60 ns): 0.12% (ff_cold) to 0.70% (ss_hot) against 10%.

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
     - The rest was the off-state bias of finding 16: with the nfet pass devices the off nodes hold their rail through the carry.
     - ``span`` bench at every corner, row ``varactor_span``: 1.61 steps at ss_cold, code 127 (1.61 to 5.17 over the corners at that code), with the core extracted.
   * - 14
     - A bank with one switch per unit (510 devices with body nodes) made each whole-macro transient five times slower.
     - medium
     - Bits 3 to 7 use one 96 um switch per 8 units.
     - ``bank`` bench gave the same steps and C(0); whole-macro benches at every corner in the full run.
   * - 15
     - With div16 taken straight from the macro's analog output, the band search RTL in d_cosim lost its edges and timed out at the first collection.
     - medium
     - The bench sampled div16 into the RTL with an XSPICE flip-flop at 2 GHz, which hid the fault for one run. The cause was the reset of finding 30, and the sampler is gone again.
     - ``search_tran`` at tt, 2 correct decisions (finding 30).
   * - 25
     - With the extracted core at tt, I led Q by 96.8 deg against 90.0 on the schematic. The devices were common-centroid but the wiring was not: each Q NMOS gate carried 7.4 fF more than its I twin, and ip 8 fF more than in.
     - high
     - Nets that the quadrature maps onto each other are wired as one group (equal tracks, stubs and trunks), trunks are mirrored about the axis and shielded by vss, and each gate track sits at the end of the tank whose phase it carries (doc/failures/core-layout-iq-asymmetry.md).
     - ``top`` bench on the extracted core, rows ``main_lead_typical`` and ``main_lead``: 90.85 deg at tt and 89.99 to 90.95 deg over the corners, against 89.95 deg on the schematic at tt. ``make layout-balance`` lists every I/Q and p/n pair.
   * - 26
     - The benches kicked tank I 1 ns after enable, while the tanks sit at vdd for about 35 ns, so the kick died and oscillation grew from numerical noise; the chained freq bench then failed its settling check at tt.
     - medium
     - Kicks repeated at 40, 80 and 120 ns; the reversed kick of the start-up bench at 70 ns (doc/failures/bench-kick-before-bias.md). Later, steady-state benches started from the operating point with en high and kicks at 1 and 6 ns (finding 50).
     - Every whole-macro bench checks that its envelope has settled before it measures.
   * - 27
     - The bank bench read the capacitance from the p-side current alone, and at ss_hot the off switches load their two nodes unequally, so it printed a false 0.79 LSB step.
     - medium
     - The bench takes half the difference of the two source currents (doc/failures/bank-one-sided-admittance.md).
     - ``bank`` bench at every corner.
   * - 28
     - The drawn core adds about 77 fF differential to each tank and takes about 5% off the core's negative conductance, so the loop gain at ss_hot falls from 2.01 and 1.79 (codes 0 and 255, schematic) to 1.76 and 1.69.
     - medium
     - None yet: the loop gain at a given swing rests on gm/ID, and wider pairs bought capacitance, not gain (doc/failures/core-flat-tail.md). Rows ``loop_gain_code0`` and ``loop_gain_code255`` stay pending with their figures.
     - ``core`` AC bench at every corner on the extracted core: 1.83 and 1.73 at ss_hot. The amplitude and recovery rows, which the loop gain serves, are met at every corner.
   * - 29
     - Magic extracts each finger of the drawn core as its own MOSFET (474 instances against 64), and the whole-macro benches ran about three times slower on it than on the schematic.
     - medium
     - ``make extract`` merges the parallel fingers of signoff's extraction into one device each and keeps every capacitor; the whole-macro configuration simulates that netlist through the core's ``extracted`` key (doc/failures/extraction-fingers-slow.md).
     - ``tests/test_merge_fingers.py``; the top bench at tt gave the same lead on both netlists (90.850 deg) in 169 s against 418 s.
   * - 30
     - In the clean-clone run of a4f942b the band search RTL in d_cosim timed out on its first window (error high near reference cycle 45) and made no decision, although div16 toggled at 94 MHz from 120 ns on. The first cut's run made both decisions correctly.
     - high
     - A VCD dumped from Icarus inside the co-simulation showed the falling-edge counter unknown throughout. The bench held rst_n low from time 0, so Icarus saw no reset edge, and div16 had no falling edge before reset was released. The bench now asserts reset with a falling edge at 2 ns and takes div16 straight from its bridge (doc/failures/search-cosim-timeout.md).
     - ``search_tran`` at tt, ``signoff sim`` of 2026-12-23 on the extracted core: 2 correct decisions (code 128 at 1.4995 GHz, 59.98 counts against 66, bit 7 cleared; code 64 at 1.7242 GHz, 68.97 counts, bit 6 kept), in 9.3 minutes against 17.5. ``tests/cases/cosim_reset_held_div.sp`` in ``make test`` holds div16 high through reset.
   * - 31
     - code7 also switches the core's tail legs, so at the 127 to 128 change the swing grows with the bank's MSB, and the tank's step at ss_cold with vtune at its top is 4.2 MHz where the bank's own large-signal step (0.997 LSB) predicts about 3. The varactor span at code 127 falls to 1.61 steps at ss_cold.
     - low
     - None yet; the row holds with 7% of margin. A tail leg on code6 alone, or legs that change with code5 too, would make the change at the carry smaller.
     - ``span`` bench at every corner, row ``varactor_span``.

   * - 32
     - The crossing run of ``make crossings`` put the converter's duty cycle at 0.434 (2.2 GHz) and 0.448 (1.3 GHz) at ss, 1.62 V, -40 C with passives low, and 0.449 at sf, 1.62 V, -40 C, against 0.45 to 0.55. The middle of the pair's swing follows its tail node while the first inverter's trip point follows the supply.
     - medium
     - The pair's output is AC-coupled into a first inverter held at its own trip point by a feedback resistor, the mirror is twice as wide, and a sleep leg on nbias turns the self-biased inverter off while the macro is disabled (doc/failures/c2c-duty-crossings.md).
     - ``c2c`` bench by ``signoff sim`` at the four corners and the five crossing corners, 2026-12-23: duty 0.484 to 0.516 at both frequencies, swing and current rows met. The crossing figures are in doc/crossings.md.
   * - 33
     - The model's amplitude reads 5 to 8% above the transistors, so the trim procedure on the model picks a lower trim than the amplitude bench on transistors: 4 against 8 at tt, 14 against 15 at ss and 0 against 1 at ff.
     - low
     - None yet. About 2% of it is the core's gate bias, which still drifts at the end of the model's 10 ns settle; the rest is not explained. The phase-noise estimate is taken at the model's own trim, the lower current, and keeps 4.5 dB of margin at its worst corner.
     - ``model`` bench at every corner prints both amplitudes and the current-limited one beside them (clean-clone run of 9d923aa: pn_1m_dbc -116.5 dBc/Hz at ss_hot to -118.2 at ff_cold, estimate).
   * - 34
     - The model's first run read the frequency 1.6% high at code 0 at tt (2.1394 against 2.1054 GHz), because the core testbench's current sensors sat between the core and the buffers and wires, whose 31 fF were then in no block.
     - medium
     - The buffers and the wire estimates hang on the core side of the sensors (doc/failures/model-buffer-load.md).
     - ``model`` bench at every corner, row ``model_agreement``: 0.12% (ss_hot) to 0.41% (ff_cold) against 2% (clean-clone run of 9d923aa).
   * - 35
     - The kit's fastest Liberty view for sky130hd is 1.95 V at -40 C, 30 mV under the macro's top supply of 1.98 V, so the flow's fast corner is slightly slower than the fastest case, which is the hold side.
     - low
     - None; the worst hold slack at the fast corner is 0.106 ns with the 5% derate, against the 1 to 2% that 30 mV more supply takes off a cell delay of a few hundred picoseconds.
     - ``flow`` bench (clean-clone run of 9d923aa): 0 violations, worst slack 0.106 ns (hold, fast).
   * - 36
     - The model's amplitude against code is a sawtooth, because the tail legs on code6 and code7 step the current while the bank lowers Rp between them. Its extremes fall between the codes that the amplitude row is judged at, just below code 64 and just above code 192. On the extracted core the amplitude is 0.572 V at code 63 at ss_hot and 1.062 V at code 195 at ff_cold, inside 0.55 to 1.1 V by 22 and 38 mV.
     - medium
     - The amplitude bench now judges codes 63 and 192 as well as 0, 127 and 255, within the same window (finding 60).
     - The amplitude bench with code 195 (ff_cold, tt: 1.062 and 0.931 V) or code 63 (ss_hot, ss_cold: 0.572 and 0.602 V) in place of its fourth state, run by signoff sim on a copy of 9d923aa on 2026-12-23. Since then row ``amplitude`` at every corner in CI.

Review of the third landing
---------------------------

The plan for the frequency-locked loop was reviewed before design work (findings 37 to 42), and the work itself added findings 43 to 47. Figures name their runs; those marked signoff sim were single benches at one corner on the commit named, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 37
     - A transmission gate of nfet_01v8 and pfet_01v8 has a dead band near 0.7 to 1.05 V at ss, -40 C and 1.62 V (9.2 kohm at 0.8 V, 164 kohm at 0.9 V, 47 kohm at 1.0 V), so a tap-selecting DAC or a standard mode switch would stall the tuning there.
     - high
     - The DAC's switches connect only to vdd and vss (15 unit legs for bits 7 to 4 and an R-2R ladder for bits 3 to 0, all res_high_po). The mode switch between the vtune pin and the varactors is nfet_01v8_lvt and pfet_01v8_lvt. With fll low the ladder, its termination included, floats.
     - ``vdac`` bench at every corner, rows ``vdac_switch`` (under 5 kohm from 0.1 V to vdd - 0.1 V) and ``vdac_off_current`` (under 1 uA), with figures in the clean-clone run named in the README. Every whole-macro bench runs with fll low through the switch (``span`` at ss_cold: 2.89, 2.11 and 3.50 steps at codes 0, 127 and 255, signoff sim on 8673d13).
   * - 38
     - The fine range (2.3 to 2.4 bank steps at the ends of the band) could not hold a lock over temperature, which needs 1 + 2 delta steps, delta being the drift from -40 to 105 C. The model's hold check with the first varactor gave -65.2 LSB at ss_hot.
     - high
     - The varactor is two sections a side, with channels at vss and at vdd/3, each an nfet_01v8 beside an nfet_01v8_lvt. The fine range at ss is 3.31, 3.07 and 3.30 steps at -40 C and 3.14, 3.84 and 3.13 at 105 C against 2.82, 2.50 and 2.08 needed. The DAC search's guards moved to 87 and 169, the codes between which a lock made at one temperature holds at the other (doc/failures/fll-hold-fine-range.md).
     - ``fll_model`` at ss_hot, row ``fll_hold_lsb`` (lock on the -40 C tables, hold on the 105 C tables, and the reverse). Figures in the clean-clone run named in the README.
   * - 39
     - After a bank re-step the target can be one bank step away, and tracking at one DAC code a window would take about 457,000 cycles to reach it.
     - medium
     - The bank search keeps 512-cycle windows. The DAC search and tracking use 2^12-cycle windows on eight times the target. A re-step sets the DAC back to mid-scale and searches again, once per acquisition.
     - ``fll_model`` at every corner, row ``fll_cycles``: 41,221 cycles (tt, ff_cold) to 74,149 (ss_hot) against 100,000 (signoff sim on 8673d13). The logic bench's longest lock is 74,149 cycles.
   * - 40
     - One count of a 16-cycle window is about 1.5% of f, more than the whole fine range at mid-band, so DAC decisions cannot be judged on transistors with the search's short window.
     - medium
     - The code and DAC pins are driven from the bench with fll high, and the frequency steps from DAC 128 to 64 and to 192 are compared with the model's. Each step is read against a third run that stays at DAC 128, so the common mode's slow creep cancels (finding 45).
     - ``dac_step`` at tt, row ``dac_step_error_pct``: 9.58% against 10 (+4.726 MHz against +4.313 MHz from DAC 128 to 64, -4.149 against -4.101 MHz to 192, signoff sim on 195ea01). The margin is thin. The lower section's channel sits at vss and swings below it, which the model's short varactor run may not capture.
   * - 41
     - Tracking that steps on any unequal count hunts between two DAC codes where one code moves f by more than one count.
     - high
     - Tracking steps only while the count is more than one away and asserts locked inside that band. The model checks that every count inside each bank code's fine range has a DAC code within one count of it.
     - Logic bench, cases ``tracking_*`` (no DAC move while inside the band). ``fll_model`` at every corner, row ``fll_band``: 0 codes at every corner, widest gap 0.97 counts at ff_cold (signoff sim on 8673d13).
   * - 42
     - Start-up was judged at one code and one trim.
     - low
     - None needed. The slowest case found is the bench's own, because the tank's common mode, not the loop gain, sets t90.
     - The review's startup runs at code 255 with each process's trim, outside CI. ``startup`` at ss_hot after the varactor change: 170.9 ns, I leading by 90.3 deg (signoff sim on 8673d13).
   * - 43
     - The varactor's C-V is a bell in dF/dV, and the 8-bit DAC's steepest step at bank code 0 was 131 ppm at tt with the 1.3 times wider single-bias varactor, about three counts of the 2^12-cycle window. 38 bank codes at tt and 64 at ff_cold had counts that no DAC code reached within one.
     - high
     - Two sections a side, biased about 0.6 V apart, with a low-threshold device in each to widen its own step. The steepest step at code 0 fell to 73 ppm at tt and 91 ppm at ff_cold with the same range (doc/failures/fll-band-top-codes.md).
     - ``fll_model`` at every corner, row ``fll_band``.
   * - 44
     - The varactor channel rail vvar was 50 uA from a mirror into 6 kohm. Its noise, about 104 nV/rtHz at 1 MHz and mostly the mirror's, reaches f through the same slope as vtune, about -111 dBc/Hz at 1 MHz from 1.90 GHz. No bench counted it, and the model's Leeson estimate covers the core only.
     - medium
     - vvar is now vdd/3 from a 400 kohm divider into 14 pF, about 2.1 nV/rtHz and -150 dBc/Hz. The 100 kohm channel resistors give about -128 dBc/Hz and are still not in the model's estimate, which is open (doc/failures/varactor-bias-rail-noise.md).
     - Hand estimates by Kv^2 Sv / (2 fm^2) from the tuning slope, not a bench. The DAC's own contribution is the row ``fll_pn_dbc`` at every corner.
   * - 45
     - The DAC step was read against the frequency before the change while the tanks' common mode was still creeping, and the step from 128 to 64 read 28% large.
     - medium
     - The bench runs a third transient that stays at DAC 128 and takes each step as the difference over the same window (doc/failures/dac-step-common-mode-creep.md).
     - ``dac_step`` at tt, row ``dac_step_error_pct``.
   * - 46
     - The vdd/3 divider for vvar does not hang on en, so the macro draws about 0.75 uA with en low.
     - low
     - None. The rail is settled before enable, which the start-up time needs. The datasheet states the current.
     - Computed from the divider (2.4 Mohm across vdd). No bench measures the disabled current.
   * - 47
     - A band_search image in build/rtl built before the new ports was newer than its source, so make did not rebuild it, and ngspice's d_cosim only warned about the port count and ran on with busy held high.
     - medium
     - The search bench reads the image's port list against its cosim lines and fails on the warning (doc/failures/search-cosim-stale-image.md).
     - ``tests/test_logic.py`` (port reader, cosim decks). ``search_tran`` at tt: 2 correct decisions (signoff sim on 499c7ee).
   * - 48
     - After the varactor split the span bench's settling check stopped at tt and ff_cold in the clean-clone run of 1bfaed2: f crept by 0.4 MHz at 850 ns, after vtune stepped from vdd - 0.1 V to 0.1 V at code 127.
     - high
     - vtune_int settles with 36 ns through the user's 10 kohm source, the pin's 2 pF and 1.5 pF inside the macro, and the lower section's slope at 0.1 V showed what was left after 120 ns. The bench steps vtune once, at code 255 where both sections are flat, and holds that state 200 ns. A low-impedance vvar divider had been tried first and changed nothing (doc/failures/vvar-divider-slow-settling.md).
     - ``span`` bench at every corner, row ``varactor_span``; at tt 3.89, 6.28 and 3.71 steps at codes 0, 127 and 255 (signoff sim on e49527f), and 2.15 steps at worst (ss_cold, code 127) in the clean-clone run of 90e8d58.
   * - 49
     - The clean-clone run of .ci/run on 1bfaed2 took 68 minutes against 60.
     - high
     - Start-up noise as a PWL of samples 50 ps apart instead of 10 ps draws, steady-state benches started from the operating point, a 20 ps largest step for the benches that judge no absolute frequency, the bank's large-signal transients in a bench of their own so that the planted bank fault runs the small-signal one, and the band-search testbench and the model's search list in four parallel runs (doc/failures/ci-time-68-minutes.md, doc/time-step.md).
     - The clean-clone run of 90e8d58: .ci/run in 47 minutes, the whole-macro sign-off in 2,651 s, of which 305 s are the planted faults.
   * - 50
     - Steady-state benches raised en at 5 ns and measured while the bias, the tanks' common mode and the varactor channels were still settling, so the DAC step from 128 to 64 read 9.6% away from the model at tt even against a reference run.
     - medium
     - Every bench that judges a steady state starts with en high from the operating point and kicks tank I at 1 and 6 ns. Only the start-up bench raises en. The DAC step error at tt fell to 1.45% (doc/failures/dac-step-common-mode-creep.md).
     - ``dac_step`` at tt (signoff sim on e49527f), and every whole-macro row in the clean-clone run of 90e8d58, where the DAC step error read 1.82% at a 20 ps step.
   * - 51
     - With start-up noise held 50 ps a draw, the start-up time from noise at tt read 115.5 ns at a 10 ps step and 146.4 ns at 20 ps, because each step size followed another waveform.
     - medium
     - The noise is a PWL through seeded samples 50 ps apart, which reads 111.87 and 111.95 ns at the two steps (doc/failures/startup-noise-held-draws.md).
     - ``startup`` bench at every corner, rows ``startup_time`` and ``startup_mode``.

Review of the fourth landing
----------------------------

The bank, the varactor and the tuning DAC were drawn, each by a short gdstk script, with a configuration of its own (DRC, LVS, extraction and one row on the block alone), and every whole-macro and block bench now simulates their extractions. The loop-gain rows at ss_hot were reopened. Findings 52 to 64 come from that work. Figures marked signoff sim are single benches at one corner outside CI; the others are from the clean-clone run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 52
     - With the bank, varactor and DAC extracted, f at code 0 at ss_hot fell from 2.003 to 1.934 GHz (signoff sim). The 1.90 GHz row held, with 1.8% of margin against the 2% of the coverage budget. The drawn bank added 113 fF to C(0) at tt and the varactor about 10 fF.
     - high
     - The bank's unit MIM is 3.4 um instead of 3.5 um, which lowers the bank's off-state share of C(0) and spends part of the 7% of margin at the bottom of the band (doc/failures/tank-drawn-top-margin.md).
     - ``freq`` at every corner, rows ``f_code0`` and ``f_code255``; the margins are in the README's results.
   * - 53
     - In the first balanced bank layout the steps from 63 to 64 and from 127 to 128 read 2.39 and 2.07 LSB, because the tracks, trunks and switches of the small bits do not shrink with their unit count, so their off capacitance a unit is higher than bit 7's.
     - high
     - A poly plate on each switch node of bits 6 and 7 carries the excess of the lower bits. The plate sides are set in layout/bank.py from measured steps (doc/failures/bank-layout-carry-steps.md).
     - ``bank`` and ``bank_large`` at every corner, rows ``bank_step_*``; ``bank_block`` on the bank's own extraction at its three corners, row ``bank_block_step_127_128``.
   * - 54
     - The source and drain columns of each bank switch finger ran side by side in met1 over the whole finger, 0.23 um apart, and put 1.75 fF a unit across the off switch, which adds to C(0).
     - medium
     - Each column carries met1 only over the half of the finger next to its own strip, which halved the coupling (doc/failures/bank-layout-code0-capacitance.md).
     - ``freq`` at every corner.
   * - 55
     - Magic's netlist of the bank has 765 switch fingers, which made one freq run take over 13 minutes; merged into one device a bit, the 127 to 128 step read 1.247 LSB against 0.997 finger by finger.
     - medium
     - The whole-macro benches simulate the bank with its fingers merged and split again into devices of 24 fingers, the schematic's 96 um switch, equal devices written once with m (scripts/merge_fingers.py --fingers 24, doc/failures/bank-layout-merged-switch.md). The bank's own configuration simulates Magic's netlist finger by finger.
     - ``tests/test_merge_fingers_modes.py``; row ``bank_step_127_128`` on the split netlist against ``bank_block_step_127_128`` on Magic's.
   * - 56
     - Floating dummy plates in the bank were extracted as devices that LVS could not match.
     - low
     - Dummies have their plates tied together and to vss (doc/failures/bank-layout-floating-dummies.md).
     - ``lvs`` of signoff/qlc_bank.toml. The planted fault ``bank_unit_open`` (one bit 7 unit MIM left unconnected) must fail it.
   * - 57
     - Magic gives a MOS capacitor whose source and drain are one net that net's whole diffusion area on its source as well as each drain's own, so each varactor section node carried 12.7 um2 of junction against 8.5 um2 drawn, and the varactor's capacitance at vtune 0.1 V rose from 23.0 to 36.8 fF.
     - medium
     - The varactor devices are drawn as fingers of at most 1.5 um with shared drains, 32.7 fF at 0.1 V. What is left of the overcount, about 2.6 um2 a section node, is pessimistic for the top of the band and is kept (doc/failures/varactor-extracted-stretch-top.md).
     - ``varactor`` at every corner; ``freq`` at every corner.
   * - 58
     - The netlist reader that the layout scripts share takes an end-of-line comment after ";" as nodes and model, so the first DAC and varactor drawings read a device of model "sigma" or "width".
     - low
     - The shared reader drops everything after a semicolon on a line, so every layout script reads the same netlist text (doc/failures/vdac-layout-inline-comments.md, doc/failures/varactor-layout-inline-comments.md).
     - ``lvs`` of each block's configuration; ``tests/test_vdac_layout.py`` and ``tests/test_varactor_layout.py``.
   * - 59
     - The DAC rows are judged on a capacitance-only extraction, as the kit notes ask. A one-off run with Magic's resistance extraction gave a DNL of -0.40 LSB at tt and -0.45 LSB at ff_hot, against -0.05 and -0.24 LSB without, with 25 to 320 ohm at unit ends that are drawn alike. A hand estimate for the longest leg track, about 90 um of met3, is under 12 ohm, 0.07% of the leg.
     - medium
     - None. The figures are within -0.5 LSB either way, and the spread of Magic's resistances could not be traced to the metal.
     - The one-off run of ``vdac_block`` with ``parasitics = "rc"`` in a copy of signoff/qlc_vdac.toml outside the project. Not in CI.
   * - 60
     - The amplitude row was judged at codes 0, 127 and 255 only, while the tail legs on code6 and code7 put the lowest swing just below code 64 and the highest just above code 192 (finding 36).
     - medium
     - The amplitude bench judges codes 63 and 192 as well, within the same window.
     - ``amplitude`` at every corner, row ``amplitude``.
   * - 61
     - The small-signal loop gain at ss_hot, trim 8, read 1.82 at code 0 and 1.73 at code 255 with the core extracted, against 2.
     - high
     - Trim legs of 3, 6, 12 and 24 units (6% steps) instead of 1, 2, 4 and 8, so trim 8 carries 74 units and ff trims down to 50 or 53: 2.12 at code 0. With the tank extracted, 2.17 at code 0 and 1.88 at code 255 (clean-clone run of 30803d1). Code 255 stays out of reach after three recorded attempts (the trim legs, kept; code legs raised to 22 and 44 units, 2.00 but 1.18 V of swing at ff_cold; 16 um of bank switch, 1.91 and code 0 below the band), doc/failures/loop-gain-hot.md, loop-gain-hot-code-legs.md and loop-gain-hot-bank-switch.md.
     - ``core`` at every corner, rows ``loop_gain_code0`` and ``loop_gain_code255`` (out_of_reach with the three records); ``amplitude`` at every corner.
   * - 62
     - The bank Q at code 255 misses 150 at ss_hot at every switch width that keeps C(0) in its budget.
     - medium
     - None that holds C(0). The row takes out_of_reach with three records: switch widths with the 37.8 fF unit, switch widths with the 27 fF unit (14, 16 and 20 um: 90, 103 and 129 at ss_hot), and the drawn bank with the 3.4 um unit (79.9 at ss_hot), doc/failures/bank-q-code255.md, bank-q-code255-4n5.md and bank-q-code255-drawn.md.
     - ``bank`` at every corner, row ``bank_q_code255``, printed with its figure.
   * - 63
     - signoff/sweeps simulates the blocks' schematics, which lost the bank's and varactor's plate estimates when the blocks were drawn, so a rerun of make sweeps would read the tank lighter than drawn. signoff/crossings includes the whole-macro configuration and so simulates the extractions.
     - low
     - None yet; doc/sweeps.md comes from runs before the tank was drawn and names them. Listed in signoff/pending.
     - None.
   * - 64
     - The model built the bank's value at a code from code 0 and each bit's step alone. The drawn bank's switch-node tracks couple to each other, so a bit's step depends on the other bits: on the extraction at tt the model put C(63) 19.7 fF and C(127) 25.4 fF above the bank's own AC run, about 2 LSB. Its tuning table rose at codes 64, 128 and 192, the band search on the model missed by 4 codes at every corner and the logic testbench on the model's tt table failed 9 cases, in the clean-clone run of 30803d1.
     - high
     - The model's bank bench measures every pair of bits as well, and the model adds each pair's interaction. On the same extraction it then reads C(63), C(127) and C(191) within 0.9 fF of the bank's AC run at those codes (a deck run by hand on the run's cells), and the search at tt ends within 1 code (signoff sim). The same run shows a real step of only 0.16 LSB from 191 to 192, which no row judges; the table stays monotonic.
     - ``search_model`` at every corner, row ``search_code``; ``logic`` at tt, row ``logic_bench``; the faults ``search_compare``, ``track_direction`` and ``bank_msb_model``; ``tests/test_model.py``.
   * - 65
     - The clean-clone run of 970fc58 took 52 minutes here, and the project's CI ran the same commit in 80 minutes and failed: the transistor band search at tt and the frequency-locked loop at ss_hot hit their time-outs. A whole-macro transient that took 45 s in that sign-off here ran in 68 s alone on the next session's machine, so a core can be about 1.5 times slower, and the sign-off is bound by its 8 cores.
     - high
     - Equal devices in parallel in the bank's and varactor's extractions as one instance with m and mult; the whole-macro transients on the KLU solver; the DAC's transfer as one DC sweep; the varactor tables in decks of 3 vtunes; the model's fits computed once a solve. ngspice's bypass option was tried and dropped, because it moved f_code0 at tt by 0.43% (doc/failures/ci-time-80-minutes.md).
     - The clean-clone run of .ci/run named in the README; the mismatch deck at tt (0.371535 deg with and without either change), the freq deck at tt on KLU (the same 2.02013 and 1.22965 GHz), bank_large at tt (1.0016 LSB before and after).
   * - 66
     - The bank, varactor and DAC scripts each carried their own copy of the core's MOS drawing, tap strip, comment stripping and command line, and the four plot scripts their own reading and framing code.
     - low
     - One copy of each in layout/core.py and layout/plot.py; the bank's switch keeps only its half-length contact columns. The four GDS files are the same polygon for polygon as before, and the four plots the same byte for byte.
     - ``lvs`` of each block's configuration; ``tests/test_varactor_layout.py`` and ``tests/test_vdac_layout.py``.
   * - 67
     - The datasheet's loop section copied its figures from a run before the tank was drawn, against the generated results table.
     - low
     - The section points to the generated rows.
     - None; a document.
