Design review
=============

The architecture of the LNA was checked by hand calculation in independent readings that had only the
specification and the architecture to go on, and that worked concrete cases through it. Each fault
that a reading could show is listed here with the way the design answers it and the run or test that
covers it now. A second reading later added R14 and R15. Figures
named here are schematic, from the CI run of the whole sign-off unless the row names another run. Rows that are not covered yet name their line in ``signoff/pending``.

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
       pin edges 0.5 ns after a clk edge.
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
     - Timed. With a 16 ps step, settle_en took 319 s, settle_mode 243 s and duty 263 s at tt in the
       CI run of the whole sign-off, which took 9.2 minutes on 8 cores. The logic stays at transistor level in
       every bench, and d_cosim is not needed.
     - The wall time of each bench at tt, in the datasheet's section on bench run times.
   * - R14
     - serious
     - bias_ref took the raw en pin while the fast window started from en_a. With en raised just before a
       clk edge the fast window could end before a slow reference was up, so settling depended on the
       clock phase.
     - bias_ref is enabled by en_a, so the reference and the fast window always start together.
     - settle_en's last enable is placed 0.5 ns before a clk edge, the phase of this case, and is judged
       by row settle_enable like the others.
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
