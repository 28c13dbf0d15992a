Design review
=============

The architecture of the LNA was checked by hand calculation in independent readings that had only the
specification and the architecture to go on, and that worked concrete cases through it. Each fault
that a reading could show is listed here with the way the design answers it and the run or test that
covers it now. A second reading later added R14 and R15, and the review of the first circuit
added R16 to R21. Figures named here come from the run that the row names. Rows that are not covered yet name their line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - serious
     - The gain budget used Gm_eff = omega_T / (2 omega Rs), which assumes Re(Zin) = 50 ohm while the
       plan asked for 60 to 90 ohm. With constant-gm bias losing about 1.5 dB at the res-high corners,
       S21 came to 7 to 9 dB in high mode and under 3 dB in low mode.
     - Gm_eff = (omega_T / omega) / (Rs + Re Zin). Rd was raised to about 620 ohm and the core to 3.3 mA
       so that the slow corners keep their margin.
     - Rows s21_high and s21_low at every corner (sp_high, sp_low). Lowest seen: 15.6 dB high and
       7.5 dB low at ss_cold.
   * - R2
     - serious
     - With only Ld's own loss at the drain (about 600 ohm) the core gained about 30 dB, and the source
       follower driven from an inductive source showed negative output resistance (\|S22\| above 1).
     - Kit poly resistor Rd across Ld. The follower's gate now sees a resistive source in band.
     - Rows k_high, k_low, delta_high, delta_low. The sp benches print s22_max_db too (-7.1 dB, \|S22\|
       0.44, at ff_cold in high mode).
   * - R3
     - serious
     - en_a and hi_a registered after a two-flop synchroniser came three periods (94 ns) after a pin edge.
     - en_a and hi_a are the second flop's outputs, at most 65 ns after the pin.
     - The directed Icarus test of lna_ctrl checks the latency. settle_en and settle_mode place their
       pin edges 2 ns after a rising clk edge, the longest synchroniser delay, and `make edge-sweep`
       covers nine phases of the period.
   * - R4
     - serious
     - Every burst starts the bias nodes at a rail, and at ss_cold the constant-gm legs alone needed 180
       to 320 ns to charge the gate node and the cascode bypasses.
     - fast bypasses Rb and adds four-times charging legs on vg, vca and vcb (and a matched leg on vbf)
       for two clk periods after en_a rises or hi_a changes.
     - Row settle_enable at every corner (worst 184 ns at ss_cold). The first cut showed the fast window
       wasted while pgate came down from vdda on iref alone, so pgate is now kicked during fast (see
       the note on that failure).
   * - R5
     - serious
     - Switching vcb onto vca dumped an empty bypass onto vca and cut stage A's cascode off on every
       low-to-high change.
     - vcb has its own replica leg, enabled by hi_a. vca is never switched.
     - Row settle_mode (low to high) at every corner.
   * - R6
     - serious
     - rdy fell only when hi_a changed, so a radio that changed mode and sampled rdy within two periods
       read 1 while the gain was still moving.
     - rdy drops through gates from the pins whenever a pin differs from its synchronised copy.
     - The directed Icarus test of lna_ctrl (rdy must fall before the next clk edge) on the RTL and on
       the synthesised gates. duty prints rdy 2 ns after each pin edge and at each segment end.
   * - R7
     - minor
     - settle_ns judged each segment against its own final value, so a dead low mode passed.
     - A segment whose final gain misses its mode's limit prints its whole length.
     - Known-answer test of the settle measurement with a flat, dead low segment.
   * - R8
     - minor (stretch)
     - The clocked flops alone exceed 1 uA, and only vdda was measured.
     - pd measures both rails with en low and clk stopped. The logic's share is printed beside it.
     - Stretch row pd_current at 85 C.
   * - R9
     - minor (stretch)
     - A 2 mA follower clips near -10 dBm into 50 ohm, so IIP3 comes near -12 dBm.
     - None yet. The model that gives iip3_high is not built.
     - Pending: ``lna:spec:iip3_high``.
   * - R10
     - minor
     - Re(Zin) was written as divided by the conducting share of input capacitance, which gave S11 of
       -5.3 dB in low mode.
     - Re(Zin) = R_Lg + s omega_T Ls, with s the conducting share.
     - Row s11_low at every corner (worst -8.9 dB at ss_cold).
   * - R11
     - minor
     - The NF bench counted the 50 ohm load's noise.
     - The load carries ``noisy=0``.
     - Known-answer test of the NF measurement on a matched resistive pad through ngspice's ``.noise``.
   * - R12
     - minor
     - B's triode gate capacitance lowers the low-mode resonance by up to 8%.
     - The input network's Q is near 1 with the coil loss, so both modes stay inside -6 dB. Low mode
       resonates below high mode, as planned.
     - Rows s11_high and s11_low at every corner.
   * - R13
     - minor until timed
     - Transients with a 2.4 GHz tone and about 500 logic transistors might take 10 to 30 CPU minutes.
     - Timed. The first decks took 663 s (settle_en), 500 s (settle_mode) and 596 s (duty) of CPU at tt.
       Shorter segments, a 20 ps step checked against 16 ps, KLU and the DUT's own static S21 brought
       them to 263, 212 and 236 s, and the extracted blocks run with their fingers folded (R19). The
       logic stays at transistor level in every bench, and d_cosim is not needed.
     - CPU time of each bench in the section on the time step of the measurements page, and of the
       whole CI in the README.
   * - R14
     - serious
     - bias_ref took the raw en pin while the fast window started from en_a. With en raised just before a
       clk edge the fast window could end before a slow reference was up, so settling depended on the
       clock phase.
     - bias_ref is enabled by en_a, so the reference and the fast window always start together.
     - settle_en's last enable is placed 5 ns before a clk edge, an early phase, and is judged by row
       settle_enable like the others. `make edge-sweep` covers nine phases.
   * - R15
     - serious
     - Settling was judged against the mean of a segment's last 50 ns. A gain still recovering with a
       200 ns time constant read as settled at 222 ns, though it reached 1 dB of its true final value
       only at 347 ns.
     - The final value is the static small-signal S21 of the same circuit, mode and corner, from an ac
       run in the same deck. A segment whose last 50 ns differ from it by more than 0.3 dB prints its
       whole length.
     - Known-answer test of the settle measurement with that recovery (whole length printed, 222 ns
       rejected).
   * - R16
     - serious
     - At ss_cold the fast window aimed the bias nodes low (vg and vbf about 27 mV, vca and vcb 10 mV),
       so the gain was about 12 dB against a final 15.8 dB when fast fell, and the fall of fast lifted
       pgate by 35 mV and dipped the gain again. settle_enable read 184 ns.
     - Every fast leg is four copies of its main leg, cascode and resistor included, with every switch
       matched, and the vbf fast leg follows the mode. The pgate kick ends once iref is half up, so the
       rest of the window runs from iref alone. pgate's diode carries four times iref, and 15 fF from
       fast cancels most of the turn-off charge (note fast_window_aim).
     - Row fast_aim of signoff/mode_mirror.toml (at most 3 mV on the extracted mirror at every corner).
       settle_en and settle_mode print fast_end_gap_mv, the largest bias-node gap 1 ns before each fast
       window ends, and rows settle_enable and settle_mode.
   * - R17
     - serious
     - settle_en with its enable edge at 57.5 or 61.5 ns stopped with "Timestep too small", because
       PWL corners could land within rounding of the time grid. Every run depended on a lucky edge time.
     - Pins are driven by kit buffers from smooth steps, so no source has a breakpoint (note
       pwl_pin_timestep).
     - `make edge-sweep` (nine phases at tt and ss_cold, every run completing, recorded on the
       measurements page) and settle_en's enable 5 ns before a clk edge in CI.
   * - R18
     - serious
     - The whole CI took 149 CPU minutes on a clean clone, against a machine that may have two cores and
       a two-hour limit, before any block was extracted.
     - Shorter decks and a 20 ps step (R13), and the extracted blocks folded finger by finger (R19).
     - The CPU and wall time of `.ci/run` on a clean clone, recorded in the README with the run.
   * - R19
     - serious
     - Magic's netlist has one device a finger, which made a transient of the analog blocks five times
       slower, and a merge into nf devices would have moved the kit's model bin and the current by 30%.
     - `make extract` folds each device's fingers into one line with m and the finger width kept, and
       signoff matches that netlist against the schematic (note extracted_fingers_slow).
     - Tests of scripts/merge_fingers.py in `make test`. The folded and finger-by-finger netlists gave
       the same settling and gain figures at tt (layout page).
   * - R20
     - serious
     - The drawn core's wiring (about 190 fF on g) left low-mode S11 at -6.7 dB and the noise figure at
       ss_hot at 5.05 dB, within 0.7 and 0.45 dB of their limits.
     - Lg 3.9 nH and Ls 0.9 nH instead of 4.5 and 0.6 nH (note extracted_input_match).
     - Rows s11_low, s11_high and nf_high at every corner on the extracted blocks.
   * - R21
     - minor
     - out_follower's comment said its sink mirrors a 2 um diode at 100:1 where the vbf diode is 5 um at
       40:1, R3 and R14 here placed the pin edges 0.5 ns from a clk edge where the decks used 2 ns, and
       the datasheet's block currents came from an operating point run by hand.
     - Comments and rows mended. power prints core_high_ma and core_low_ma (from the current in Ls)
       with vdda's whole current, startup prints bias_ref_ua and mode_mirror_alone prints the mirror's
       own current in each mode, so the datasheet takes every block current from a CI run.
     - The power, startup and mode_mirror_alone benches in CI.
   * - R22
     - serious
     - The model's first cut held d at AC ground to take the core's transconductance. In low mode the
       drain's swing couples through stage B's off cascode and triode M1b into the source node, which the
       short hid, and the model read low-mode S21 6 dB high at tt.
     - The core with Ls, Ld and Rd is a two-port of four Y-parameters, solved with the follower's
       admittance as its load (note model_shorted_drain).
     - Row model_s21 at every corner. The model's low-mode S21 is printed beside it.
   * - R23
     - minor (stretch)
     - As R9 foresaw, the 2 mA follower gave a model IIP3 of -19.7 dBm at ss_cold.
     - Follower sink raised to 3.5 mA in high mode (1.75 mA in low mode) and Rd cut from 580 to 207 ohm,
       which spends about 4 dB of the gain's surplus. IIP3 is -11.2 dBm at ss_cold, 1.2 dB short, and met
       at the other corners. A further cut of Rd, or 4 mA in the follower, came closer or met it, but
       took high-mode S21 or low-mode power too close to their limits under mismatch (linearity page).
     - iip3_high (stretch), and signoff/pending.
   * - R24
     - serious
     - With the follower at 4 mA in high mode and 2 mA in low mode, a 200-sample mismatch run put low-mode
       power at 7.56 mW in its worst sample against 7.6 mW (3.3 sigma from the mean).
     - The follower's sink is 70:1 to the vbf diode (3.5 and 1.75 mA), which gave at most 7.04 mW in the
       same 200 samples (4.8 sigma).
     - Rows power_low_mismatch and power_high_mismatch (20 samples), and `make mc` (200 samples).
