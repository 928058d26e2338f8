Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had the
requirements and the plan and nothing else, and worked concrete cases through the
per-cycle equations of the delay network by hand and with short scripts. No
circuit was simulated for the review. Every fix below went into the plan before
design started, and no limit was eased.

A second set of cases was raised later by reading the plan and the
requirements (C1 to C4). Each was checked against the plan's numbers.

A second round followed the first transistor loop, whose ring gain came out three
times the plan's (R14 to R17 and V1 to V4). R14 to R17 come from the first loop's
ring, LDO and delay-network decks, and V1 to V4 from reading the revised plan
with the per-cycle equations. M1 came from the model once its pump charge was
fitted against the PFD's input error. The ``Covered by`` column names the bench or
test and, where one was run, its figures. Model figures come from the model
fitted to the schematic at that corner, and the others from schematic simulation.
Unless another run is named, a figure in that column comes from the CI run of
21 December 2026 on commit e271f6f. A figure marked as one of an earlier circuit
has no run that can still be named. The figures in the failing cases of R1 to
R13, C1 to C4 and V1 to V4 come from the review's own arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss and 1.71 V with N = 14, a ring that just meets the range at the top of
       the window runs at 472 MHz at the search tap, so no band brackets 700 MHz
       and calibration fails. ff with N = 10 is the mirror case.
     - fatal
     - The bands cover process, supply and temperature at the search tap: band 0
       reaches 735 MHz at ss, band 7 stays under 475 MHz at ff, adjacent bands
       differ by at most 15 % there.
     - Ring bench rows ``ring_band0_slow``, ``ring_band7_fast`` and
       ``ring_band_step``: band 0 at 754 MHz at ss, band 7 at 470 MHz at ff, steps
       of at most 14.8 % (CI run). Logic bench: calibration at N = 10 and 14 on the
       model fitted at ss and at ff.
   * - R2
     - A trim that counts the divided clock scales the pump current as N²/Kvco, so
       it hits its clamp at N = 14 with a slow ring and leaves the loop gain 17 %
       low at N = 10.
     - fatal
     - The trim measures the loop gain itself, from counts at the low tap and at a
       second voltage reached by pumping CP1 alone for four periods.
     - Logic bench cases ``n10_gain_low``, ``n10_gain_high``, ``n14_gain_low`` and
       ``n14_gain_high`` (ring gain scaled to 0.6 and 1.25 GHz/V) at ss and ff:
       each must trim within 10 % of its target, and none fails in the CI run
       (24 cases). On an earlier circuit each trimmed within 4 %.
   * - R3
     - The beta multiplier's ±30 % goes straight into the loop gain, and at −30 %
       the loop peaks 2.83 dB.
     - fatal
     - The loop-gain trim corrects bias, capacitors, Kvco and N at once. ip is
       6 bits wide (codes 10 to 63).
     - Logic bench cases ``pump_high`` and ``pump_low`` at ss and ff, and the
       model's ``peaking`` row at every corner.
   * - R4
     - With C1 < Cs the swap moves the proportional step from B to A after half a
       period. The per-cycle equations give 2.24 dB of peaking at nominal gain and
       2.9 dB at ×0.65.
     - serious
     - C1 = 4 pF ≥ Cs = 3 pF, C2 = 20 pF, α = 13/16, Ip1 = 35 µA. alpha codes are
       limited to 12 to 14.
     - filter_caps and delay_network carry these values. The model's
       ``bandwidth_min``, ``bandwidth_max`` and ``peaking`` rows, and the loop
       bench's ``model_agreement`` row.
   * - R5
     - 20 mV of supply ripple at 1 MHz with 40 dB of LDO rejection gives 53 to
       66 ps of output jitter at ss.
     - serious
     - LDO rejection of at least 46, 32 and 20 dB at 1, 5 and 20 MHz, with the ring
       and buffer terms added in phase.
     - LDO deck rows ``ldo_rejection_*`` at ss, and the model's supply-jitter rows
       at ss (40.4, 26.5 and 10.6 ps in the CI run).
   * - R6
     - An LDO with a 1 MHz flicker corner adds 10.6 ps and takes the random jitter
       to 12.9 ps.
     - serious
     - LDO output noise at most 30 nV/√Hz from 10 kHz, flicker corner under
       100 kHz, from a large input pair.
     - Budget bench (not built yet).
   * - R7
     - When the reference stops, DN stays set and the ring and divided clock stop,
       so reference-clocked logic never raises loss of lock. A loop slipping 0.3 %
       passes a 256-cycle lock window.
     - serious
     - A watchdog in the divided-clock domain tri-states both pumps, and lock comes
       from a running reference-minus-divider count that is never cleared.
     - Logic bench cases ``watchdog_stop``, ``dn_late_stop`` and ``slow_slip``.
       See also C4.
   * - R8
     - The transistor loop was estimated near the 30-minute limit, and the fallback
       of ten cycles started in lock could not give spur, static phase and power.
     - serious
     - The loop bench times a 20-cycle transistor run first and logs the CPU time
       per VCO cycle. The fallback starts from the model's locked state.
     - The loop bench takes the specification's two runs (see V4). Its log
       records the CPU time and step count of each part. ``make loop`` keeps the
       whole transistor run, outside CI.
   * - R9
     - A step from N = 13 to 14 changes s from 011 to 100 while the counters
       reload, so one cycle can load 000 or 111.
     - minor
     - s is latched inside program_counter at terminal count.
     - Divider deck with s changed near terminal count.
   * - R10
     - In the N 12 → 13 step the PFD pulse reaches 9 to 10 ns and crosses the
       sample-and-hold swap at half a period.
     - minor
     - The model splits a pump pulse at the swap.
     - Model test of a pulse across the swap (charge kept).
   * - R11
     - Static phase error is the net mismatch charge divided by (1 − α)·Ip1, which
       is 152 ps per fC.
     - minor
     - Net mismatch charge of pumps and switches at most 0.5 fC.
     - Loop bench ``static_phase_ps`` (stretch row).
   * - R12
     - The worst of 30 samples and 4 spacings lies near 2.8 sigma, not 2.3.
     - minor
     - Spacing sigma at most 3 ps, systematic at most 3 ps.
     - Quadrature bench (not built yet).
   * - R13
     - The dummy buffer draws about 0.56 mW, and the CPU table adds to 110 to 140
       CPU-minutes.
     - minor
     - Power budget of 10.0 mW. The three loop corners run side by side.
     - Loop bench ``power_mw``. ``make test`` runs signoff with one core a corner
       run.
   * - C1
     - With VDD = 1.8 V, N = 14 and Kvco = 0.5 GHz/V, bands of 652 and 749 MHz at the
       search tap are allowed. The old high tap sits only 77 mV above the search
       tap and reaches 691 MHz, so the bracket test fails on a band that would lock
       at 1.17 V. The case holds for the plan by arithmetic.
     - serious
     - The preset ladder has four taps: 0.53 and 0.67 of VDD for the bracket test,
       0.56 for the gain trim's low tap and 0.597 for the search. The bracket test
       of the logic must use 0.53 and 0.67.
     - Preset deck prints the four taps: 0.530, 0.560, 0.597 and 0.670 of VDD at
       tt, within 0.001 at ss and ff, in the runs of the crossings table
       ("Crossings of the corners", Results). The logic brackets with sel 00 and
       11.
   * - C2
     - In lock the divided-clock and reference edges coincide, so a synchroniser
       that captures the Gray count on the reference's rising edge can take the old
       or the new count from cycle to cycle. The running difference then moves by
       one and lock is never declared. A zero-delay RTL bench cannot show it.
     - serious
     - The logic must capture the Gray count on the falling edge of the reference,
       half a period away from the locked divider edge, and time that path.
     - rtl/arlet_cal.sv captures on the falling edge. The logic bench's
       ``slow_slip`` case. Timing of the path waits for the flow.
   * - C3
     - With a model whose loop gain is 30 % off the transistors', settling time
       differs by only 16 % and the rms error by 4 %, so the agreement figure passes
       while the transistor bandwidth misses 3 MHz.
     - serious
     - The agreement figure must also hold the loop gain (or closed-loop bandwidth)
       fitted to both per-cycle responses, and report the largest of the three
       differences.
     - ``model_run.agreement`` and its test with a response 30 % off in gain.
   * - C4
     - When the reference stops in lock at N = 12, DN discharges 7 pF at 5 mV/ns, and
       by the third divided cycle B is near 0.66 V, below the LDO's headroom. If the
       ring stops first, a watchdog clocked by the divided clock never fires.
     - serious
     - DN must time out after about 30 ns on a local delay, setting ref_lost and
       lol asynchronously, and B must be held at the search tap until the
       reference returns.
     - PFD deck rows ``dn_late_delay`` and ``dn_late_quiet`` (33.3, 47.7 and
       23.1 ns at tt, ss and ff in the CI run), and the logic bench's
       ``dn_late_stop`` case.
   * - R14
     - The ring measured 2.27, 2.66 and 2.97 GHz/V near 700 MHz at ss, tt and ff.
       The trim clamps at its lowest code, which puts the bandwidth at 3.1 MHz at
       tt with N = 14 and 4.9 MHz at ff with N = 10, and with 33 dB of LDO
       rejection at 5 MHz the 5 MHz supply row fails. These are figures of an
       earlier circuit, the first-cut ring and LDO.
     - fatal
     - The LDO regulates VREG = (V(B) + w)/2, w being two diodes that follow
       the ring's thresholds, and the ring is resized for it. Loop gain 0.6 to
       1.25 GHz/V at 500 and 700 MHz at every corner, ip codes 10 to 63.
     - Ring bench rows ``ring_gain_500`` and ``ring_gain_700``: 0.672, 0.635 and
       0.657 GHz/V at 500 MHz and 0.874, 0.890 and 0.979 GHz/V at 700 MHz at tt,
       ss and ff (CI run). Model bench: bandwidth 2.14 to 2.26, 2.24 to 2.31 and
       2.10 to 2.21 MHz over N = 10 to 14 at tt, ss and ff (CI run). On an
       earlier circuit the model bench gave ip 18 to 29. Crossings table in
       doc/crossings.md.
   * - V1
     - With a 0.35 V shift, regulation at 1.71 V ends 89 mV above the search tap,
       so an N step in a slow band drives the LDO out of regulation.
     - fatal
     - The window is budgeted in VREG, and its top must lie at least 150 mV above
       the search tap at every corner. The model's LDO has its dropout limit.
     - LDO deck row ``ldo_window_top``: 695, 689 and 752 mV at tt, ss and ff (CI
       run), and 319 mV at ss and −40 °C in the runs of the crossings table.
       Model's ``lock_time`` row: 2.88, 3.18 and 2.56 µs at tt, ss and ff (CI
       run).
   * - V2
     - A shift filtered for noise with a 26 µs time constant has not settled when
       the band search starts, so the search reads every band slow and the trim
       sets ip 0.57 times too low.
     - fatal
     - No filter slower than about 100 ns in the shift. The search starts only when
       two 256-cycle counts at the search tap agree within one.
     - LDO deck's start-up settling, within the 2.56 µs wait (1.82, 2.23 and
       1.17 µs at tt, ss and ff, figures of an earlier circuit).
       rtl/arlet_cal_sequencer.sv repeats the counts until two agree, and every
       logic bench case starts from reset.
   * - V3
     - A shift from a poly resistor fed by the beta multiplier goes as 1/(μR):
       0.42 V hot and 0.22 V cold at ss, so the window closes when hot and the
       gain returns to about 2 GHz/V when cold.
     - serious
     - The shift follows the ring's thresholds (w is an nfet and a pfet diode).
     - Ring bench at each corner, and the crossings at ss and −40 °C and at ff,
       105 °C and 1.71 V (doc/crossings.md).
   * - V4
     - A settling run that keeps the eight ring phases costs 1.0 to 2.8 s of CPU a
       VCO cycle, so 3 µs of settling takes 35 to 100 minutes.
     - serious
     - The settling run uses a phase-domain stand-in that emits only div_clk and
       loads the LDO with the ring's fitted current and capacitance, with no
       fixed maximum step. Ten reference cycles follow on the whole deck.
     - Loop bench (build/coord/loop-C): its log gives the CPU and step count of
       each part. Beside other runs, the settling run took 244, 232 and 322 s of
       CPU at tt, ss and ff, and the ten-cycle run 499, 400 and 1288 s (figures
       of an earlier circuit). The settling run locks 0.96, 1.16 and 0.68 µs
       after the step at tt, ss and ff (CI run). Each run is one transient,
       because a stop and resume loses the reference's breakpoints
       (doc/failures.md).
   * - R15
     - The LDO deck drove B from an ideal source. With B floating on C1 and Cs the
       rejection at tt fell from 58 to 43 dB at 1 MHz, through the input device's
       gate-drain capacitance (figures of an earlier circuit, the first LDO).
     - serious
     - Rejection is measured with B floating on C1 and one Cs, and the folding
       nodes are referenced to vss.
     - LDO deck rows ``ldo_rejection_1mhz``, ``_5mhz`` and ``_20mhz`` at ss: 52.0,
       39.1 and 30.4 dB (CI run). Supply into B stays below −49 dB at every corner
       (a figure of an earlier circuit, with B on C1 and one Cs).
   * - R16
     - The LDO gave 62 nV/√Hz at 10 kHz, 38 of it from the nfet mirror load
       (figures of an earlier circuit).
     - serious
     - Large-area input pairs and w devices, degenerated loads, and a noise limit of
       24 nV/√Hz from 10 kHz that counts every device.
     - LDO deck rows ``ldo_noise_*``: 33.9, 40.0 and 29.5 nV/√Hz at 10 kHz at tt,
       ss and ff (CI run). Not met, with three attempts in doc/failures.md, and
       listed in ``signoff/pending``.
   * - R17
     - The delay-network deck's −210 ps of static offset came from its stand-in
       drivers, and its free-running rise was 15 % below its held-node charges,
       unflagged (figures of an earlier circuit, the first delay-network deck).
     - minor
     - The deck drives both pumps from the PFD netlist and fails when the two
       disagree by more than 3 %. The failure note and pending line are
       re-derived.
     - Delay-network deck (19 to 20 minutes a corner, outside CI), run on commit
       08045b1: at ss and ff the rise lies 2.27 % below and 0.72 % above the held
       charges, net fixed charge +0.14 and −0.25 fC, α within 0.27 and 1.26 %. At
       tt the deck voided its run, because the rise lay 3.47 % below the held
       charges. With one pump cell (W2) the deck on commit fa710fd gives 2.24,
       1.00 and 1.96 % at tt, ss and ff, net fixed charge +0.39, +0.37 and
       +0.13 fC.
   * - M1
     - The trim measures the loop gain with the steady current of force_up, but
       near lock the PFD and pumps give about 1.3 times that charge per unit of
       phase error. Trimmed to the plan's 127 counts, the model peaked 2.92 and
       3.45 dB at tt and ss, and its bandwidth reached 3.07 MHz at tt (figures of
       an earlier circuit).
     - serious
     - The trim aims at 90 counts, and the pump DAC's unit falls from 1.5 to
       1.07 µA a code (28 reference units instead of 20), so the codes stay
       within 10 to 63 (the floor later moved to 7, W8).
     - The model's ``peaking`` and ``bandwidth_*`` rows: 1.54, 2.33 and 0.86 dB,
       2.10 to 2.31 MHz at tt, ss and ff (CI run). Logic bench, 24 cases on the
       fits at ss and ff with no failure (CI run), codes 11 to 39 (logic bench on
       commit 08045b1, "Design failures", "Peaking above its limit"). A unit test
       holds the target equal in the sequencer, the logic bench and the model
       script.

A third round read the model, the calibration logic and the loop at every corner
(W2 to W9, W11 and W12). It read the netlists and the model against the per-cycle
equations, drove the logic through stop, write and no-lock sequences in Icarus,
and planted 45 slips in the figure code one at a time. W1 and W10, the
regulator's noise and its rejection budget taken from the ring's gain from VREG,
came with the jitter budget, and W13 with the supply rows' worst divide ratio. Unless another run
is named, a figure in the ``Covered by`` column below comes from the CI run of 21 December 2026 on commit 83641fb.
W13's figures are the model bench at ss in the CI run of 23 December 2026 on commit 8251a92 and
``make ripple CORNER=ss N=10`` on commit 8251a92.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W2
     - CP2 was a copy of CP1 that had not got CP1's cross-coupled switch
       drivers. Its sink gave about 2 µA more during a pulse than in steady
       state, 7 to 10 % of α, and after the overshoot the model decayed about
       2.5 times slower than the settling run (agree_pct 38.2 % at ff).
     - serious
     - One pump cell, instantiated twice in pll_core. CP2 exchanges up and dn
       and sets its ratio mirror of five segments to alpha, where CP1 ties all
       five on.
     - Charge-pump deck: each pump's current during a pulse lies within
       ±0.08 µA of its steady current at tt, ss and ff (``cp1_pulse_excess_*``,
       ``cp2_pulse_excess_*``). Loop bench ``model_agreement``: 3.4, 9.4 and 28.2 % at tt, ss and ff, with the settling run
       now 200 cycles long after the step, not met
       at ff and listed in ``signoff/pending`` with its attempts.
   * - W3
     - The recorded share of 94 to 99 % did not hold at tt. The fit moved
       3.135 pF at every swap against 3.001 pF of kit Cs. The ring's loads were
       written six times with three values, and the ten-cycle run slid 0.1 to
       0.24 % of a cycle a cycle from its stand-in.
     - serious
     - The fit reads how far each exchange has gone by the next edge, and books
       only the sampling nodes' own capacitance as Cs. The switches are twice as
       wide, with their pfet wells on the sampling nodes. One subcircuit,
       pll_clocks, holds the ring, its buffers and their loads for the core, the
       ring bench, the fit and the stand-in.
     - Model bench ``swap_share_a_pct`` and ``swap_share_b_pct``: 100.00 and 99.93 % at tt, 99.99 and 99.88 %
       at ss, 100.00 and 99.98 % at ff.
       Unit tests of the capacitance and share readers. Ten-cycle run: the slide
       remains with one set of loads, and comes from the ring's floating band
       wells ("Design failures", "Ten-cycle run faster than its stand-in").
   * - W4
     - The reference stops at the first edge of the trim's force_up pulse: the
       pumps stay on, dn_late and the watchdog stay quiet, and the model's B
       runs to 26.7 V.
     - serious
     - The watchdog and dn_late act whenever either pump is enabled, through the
       whole trim.
     - Logic bench case ``trim_stop``, which failed 4 of 4 checks on the logic
       before the repair and passes after it.
   * - W5
     - A write of n = 12 during the second trim count at N = 13 is taken, and
       calibration ends at ip 10 with 53.1 counts of loop gain against 90.
     - serious
     - A write of n during calibration is held, and the sequence restarts from
       the band search with it.
     - Logic bench case ``n_write_trim``, which failed 4 of 24 checks before the
       repair; after it the loop gain comes out 91.9 and 88.1 counts.
   * - W6
     - After cal_done a loop that never locks raises nothing.
     - minor
     - lol rises when the loop has not locked within 4096 reference cycles of a
       calibration that ended without cal_fail.
     - Logic bench case ``never_locks``: lol after 4097 cycles, with and without
       auto-restart.
   * - W7
     - The model's pumps had no compliance limit, so A and B ran past the
       supply, and its alpha assertion fired on event order when en and
       force_up fell in one time step.
     - minor
     - The pumps give no current beyond 0 V and VDD, A and B are held within
       them with an assertion while the preset is off, and the alpha check waits
       for the time step to settle.
     - Logic bench ``trim_stop`` (A and B within 1.008 to 1.158 V) and the
       model's unit tests.
   * - W8
     - With the nominal parameter file n10_gain_high trimmed to quotient 9
       below the floor of 10; the crossings' bias of −39 to +71 % needs codes of
       about 7 to 59.
     - serious
     - The trim's floor is code 7, and the nominal file comes from a fit of the
       current blocks at tt.
     - Logic bench cases at 0.62 and 1.70 of the nominal pump current, all
       passing on the nominal file (20 cases). On the fit at ff, the case that
       stacks 1.70 of the current on N = 10 with the gain at its top asks for
       code 6 and fails (logic bench: 40 cases, 1 failure), listed in ``signoff/pending``.
   * - W9
     - Of 45 slips planted in the figure code, 28 survived, 21 of them in code
       that no test called.
     - serious
     - Known-answer tests of the lock time's tolerance and origin, the loop
       bench's figure assembly, Bench.run's failures, the fit readers with
       absolute tolerances, the per-cycle equations and the ring bench's range.
     - Unit tests (``make unit``). A fresh set of ten slips, one at a time on a
       scratch copy: 7 caught by the tests as first written, 9 after two tests
       were strengthened; the one left is in plot code that no test calls.
   * - W11
     - With auto-restart, a legal n written while the logic recalibrates on its
       own is refused and lost.
     - minor
     - As W5: the write is held and the sequence restarts with it.
     - Logic bench case ``n_write_trim`` during an automatic restart.
   * - W12
     - With auto-restart, the lock time-out after a failed calibration would
       restart it about every 190 µs forever.
     - minor
     - The time-out runs only after a calibration without cal_fail, and no
       automatic restart follows cal_fail.
     - Logic bench case ``pumps_off_auto_restart``, which fails on a variant of
       the logic whose time-out also follows cal_fail.
   * - W1
     - The LDO's slope of one half makes the ring's gain from VREG twice the
       loop gain from B, and the regulator's noise had been budgeted against
       the gain from B. Its 34 to 37 nV/√Hz at tt would give 16 to 19 ps
       against the 12 ps row.
     - fatal
     - A budget bench estimates random jitter from the ring's impulse
       sensitivity, .noise at its bias points, each block's noise and the
       model's closed-loop transfer. The regulator's noise rows at 1 and
       10 MHz tighten to 12 nV/√Hz. A low-noise error amplifier without
       source resistors is designed but not yet in the tree.
     - Budget bench ``random_jitter`` at tt: 23.85 ps (an estimate), 23.41
       ps of it from the regulator, not met and listed in ``signoff/pending``
       (bench budget in the CI run on commit 45a3c29; 23.9 ps on commit
       bfc12c0). LDO deck ``ldo_noise_*``: 33.8,
       41.4 and 26.9 nV/√Hz at 1 MHz at tt, ss and ff, listed. The low-noise
       amplifier gave 8 to 12.5 nV/√Hz and 7.6 ps, but failed the whole CI
       run (doc/failures.md, "Quiet regulator in the whole CI run").
   * - W10
     - Supply ripple reaches the ring at VREG as well. A regulator that just
       meets 48, 34 and 22 dB at ss, with 1.78 GHz/V from VREG, gives 54 ps at
       5 and 20 MHz with the buffers' and divider's shares.
     - serious
     - The rejection rows at ss become 51, 37 and 25 dB. A filtered rail for
       the sampling switches' gates takes the supply off B.
     - LDO deck ``ldo_rejection_*`` at ss: 54.9, 42.1 and 34.5 dB, met (CI
       run on commit 45a3c29; 47.7 dB at 1 MHz before the rail). Each phase
       driver raises the switch gates on vdd for a short pulse and holds
       them from a rail filtered by 10 kΩ and 50 pF, which took the supply
       on B from −43 to −52 dB at 1 MHz.
   * - W13
     - 20 mV at 1 MHz, ss, N = 10: 56.2 ps against 50; buffer inputs and
       band decoder reach the ring outside the regulator.
     - serious
     - Buffer inputs on VREG; decoder on filtered rail.
     - Model bench: 36.5 ps; ``make ripple``: 35.2 ps.
