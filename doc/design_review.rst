Design review
=============

The architecture of the LNA was checked by hand calculation in independent readings that had only the
specification and the architecture to go on, and that worked concrete cases through it. Each fault
that a reading could show is listed here with the way the design answers it and the run or test that
covers it now. A second reading later added R14 and R15, and the review of the first circuit
added R16 to R21. The review of the design once the specification was built added R25 to R29, and
the review of the plan for the next step V1 to V7. Figures named here come from the run that the row names. Rows that are not covered yet name their line in ``signoff/pending``.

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
       That figure came from a model fit 2.5 to 3 dB pessimistic (R26). The second design, with the
       follower at 4.55 mA, meets the row at every corner (-9.39 dBm at ss_cold, CI run of 36c7037).
     - iip3_high (stretch), and `make two-tone`.
   * - R24
     - serious
     - With the follower at 4 mA in high mode and 2 mA in low mode, a 200-sample mismatch run put low-mode
       power at 7.56 mW in its worst sample against 7.6 mW (3.3 sigma from the mean).
     - The follower's sink is 70:1 to the vbf diode (3.5 and 1.75 mA), which gave at most 7.04 mW in the
       same 200 samples (4.8 sigma). The second design gives the low mode its own follower current
       (1.4 mA), and 200 samples gave at most 6.06 mW low and 16.89 mW high (`make mc` on the work tree
       of 24 Dec 2026).
     - Rows power_low_mismatch and power_high_mismatch (20 samples), and `make mc` (200 samples).
   * - R25
     - serious
     - Gain under mismatch at ss_cold: 20 fixed samples put sample 17 at 9.87 dB in high mode and 2.10 dB
       in low mode, under the 10 and 3 dB rows. The core's current moved with the 10 um vg replica at
       1:36 (8.7% sigma of the core current from the replica alone, 11.7% in all).
     - The replica is 40 um at 1:9, its cascode and pmos leg scaled alike, and Rd is raised to about
       300 ohm for gain (note mismatch_ss_cold_replica). iref (5.2%) is now the largest single share.
     - Rows s21_high_mismatch and s21_low_mismatch at every corner, and `make mc`, which runs 200
       samples at ss_cold too (datasheet, Mismatch). In the CI run of commit 36c7037 the worst of the 20
       samples at ss_cold (sample 9) gave 13.32 dB high and 4.22 dB low, and `make mc` on the same commit
       put the worst of 200 at ss_cold at 13.09 and 3.75 dB (sigma 0.46 and 0.77 dB).
   * - R26
     - minor (stretch)
     - The model's IIP3 read 2.5 to 3 dB below a two-tone transient of the transistors (-8.86 against
       -5.83 dBm at tt, -11.45 against -8.91 dBm at ss_cold, schematic of commit c785abc). One quintic
       through every step up to the first past 3 dB bent the follower's c3 towards its clipped steps
       (-1.17 against -0.57 per V^2 at tt), and the core's sweep had no follower on d.
     - c3 from the steps within 0.25 dB of small signal with c5 free there, then c5 alone refitted to
       the large steps, the curve held at its peak, and a copy of the follower on d in the core's sweep
       (note model_c3_pessimistic). The model's mode_tau_ns of 40.5 at ff_cold was the bias kick as fast
       falls read as a slow tail, and the fit now looks past it (note model_mode_tau_kick).
     - tests/test_model_fit.py (known cubic and fifth-order terms and two clipping curves at the
       sweep's amplitudes), row iip3_high from the model bench, and `make two-tone`, recorded under
       High-mode linearity.
   * - R27
     - serious
     - One RF period at the fall of fast set settle_enable and settle_mode at 123.8 ns at tt and ff_cold,
       and the envelope jumped by 1.4 dB for one period at ss_cold. The 10 um Rb bypass loaded g through
       vg for the whole window (1.1 dB at ff_cold), and the fast legs' switches stepped vbf, which is
       the follower sink's gate, within one period.
     - One 5 um bypass finger through about 750 ohm, and a resistor from the sink diode to the sink's
       gate (note fast_fall_step), cut from about 5 to about 2 kohm once the sink gate carried 1.8 pF
       more (note sink_gate_charge).
     - Rows settle_enable and settle_mode at every corner. In the CI run of commit 36c7037 the worst
       figure, 125.9 ns for the enable into low mode at ss_cold, comes from the gain's own approach, not
       from the edge of fast.
   * - R28
     - serious (outside the pin contract)
     - With mode moved 2 ns after six clk edges in a row and then held high, rdy rose for about 29 ns
       while a move was still in the first synchroniser stage, and the gain then dropped to low mode.
     - rdy also requires the first stage to equal the second, plus a copy of that comparison taken on
       the falling clk edge, and the pins are compared with the second stage. The rising paths from the
       synchroniser flops to rdy are a false path in the flow (note ctrl_rdy_fast_pins).
     - ctrl_tb's check for a move on its way over sequences faster than the rule (rows ctrl_bench and
       ctrl_reset), the directed case "mode toggles on six edges", and `make ctrl-fast-toggle` at
       transistor level.
   * - R29
     - minor
     - mode_mirror's vbf leg still described a 40:1 sink at 1 and 2 mA after the sink had become 70:1 at
       1.75 and 3.5 mA.
     - The comment was rewritten with the leg, which now feeds the sink diode in out_follower at 20 and
       65 uA (1.4 and 4.55 mA in the sink).
     - Read against blocks/mode_mirror.spice and blocks/out_follower.spice.
   * - V1
     - serious
     - ss_cold, 1.7 V: with standard-threshold pairs sized for a 5 nH tank, the pair's diode stack would
       take 1.76 V, leaving the tail, the replica and the OTA no voltage.
     - The pairs are nfet_01v8_lvt (60/0.15 um) and pfet_01v8_lvt (120/0.35 um). Rows hold the OTA's
       output and the replica tail clear of both rails.
     - Row loop_headroom at every corner, both modes (loop bench): 0.30 V at ss_cold, the least, in the
       ``signoff run signoff/vco.toml`` of commit 923e65d (schematic, as every VCO figure so far).
   * - V2
     - serious
     - Every corner: -15 dBm into 50 ohm needs about 1.1 mA of peak load current, which a class-A
       follower on a 0.5 mA sink cannot give.
     - Class-A followers, but at 2.3 mA a side at tt (1.6 mA at ss_cold) rather than the planned 1.5 mA,
       counted apart from the core rows. Low mode at ss_cold needed it (``doc/failures/vco_lo_low_mode.md``).
     - Rows lo_high and lo_low at every corner and vtune segment (tune benches): -14.3 dBm in low mode at
       ss_cold, the least, in the same run.
   * - V3
     - serious
     - tt, 20 mismatch seeds: core and bias aimed at 2.18 and 0.98 mA leave 5% and 2% to the limits,
       while iref alone has a 4.3% sigma.
     - The core runs 1.8 and 0.75 mA with a 1:60 replica, 1.93 and 0.85 mA in all at tt. The bias
       legs were trimmed (10 uA for the OTA's bias diode, 12.5 uA for the buffer's reference) for margin.
       Low mode stays above the plan's 0.7 mA, which the LO row needs at ss_cold.
     - Rows current_high_mismatch and current_low_mismatch (current bench, 20 samples at tt): 2.139 and
       0.972 mA at worst, in the same run.
   * - V4
     - serious
     - CPU: a start-up bench with lna_ctrl as transistors at a 4 ps step and separate injection runs for
       the ISF would cost hours against the 15 CPU minutes left in CI.
     - The corner benches drive vco_analog from kit buffers, one tt bench keeps lna_ctrl as transistors,
       and every injection of a mode goes into one transient against one reference run. The tuning,
       settling, current and top decks run at reltol 3e-3.
     - The run of commit 923e65d, timed with ``time``: 14.3 CPU minutes for signoff/vco.toml
       (``doc/vco.md``, Benches), and the CI run in the README.
   * - V7
     - minor
     - Phase noise: the OTA's input noise reaching the varactors through the common mode, and the tail's
       channel noise, were not counted.
     - Both are in the estimate. vtail is sampled and held outside a window of about 110 ns after fast,
       so the OTA's noise reaches the tail only through the held capacitor. Open, the OTA's noise alone
       would give about -90 dBc/Hz.
     - Rows pn_high and pn_low at every corner (pnoise bench): bias term -124.5 dBc/Hz and tail term
       -120.3 dBc/Hz in high mode at ss_hot, the worst corner, in the same run.
   * - V5
     - minor
     - ss_cold, low mode: a 1.0 mA follower loses 1.6 dB more than at 1.76 mA, which takes low-mode S21
       to about 2.7 dB and the worst mismatch sample 2.2 dB further.
     - The low mode has its own follower current (1.4 mA), chosen with Rd and the mirror's area in one
       step (High-mode linearity, Attempts of the second design).
     - s21_low and s21_low_mismatch at every corner, and `make mc` at ss_cold.
   * - V6
     - minor
     - Fitting the model's compression to a whole-circuit two-tone run would break the rule that the
       model's parameters come from block simulations at the same corner.
     - The follower's third-order term comes from its own block bench, and the core's from its own with
       the follower on d. The two-tone run stays a recorded comparison and is never an input of the fit.
     - The model bench (row iip3_high) and `make two-tone`, recorded under High-mode linearity.
