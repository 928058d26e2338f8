Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had the
requirements and the plan and nothing else, and worked concrete cases through the
per-cycle equations of the delay network by hand and with short scripts. No
circuit was simulated for the review. Every fix below went into the plan before
design started, and no limit was eased.

A second set of cases was raised later by reading the plan and the
requirements (C1 to C4). Each was checked against the plan's numbers. The
parts that two of them touch are not built yet, so their rules are written into
the descriptions of those parts and the cases stand in ``signoff/pending``.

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
     - Ring bench prints every band at the search tap at each corner. In the CI
       run band 0 at ss gives 753 MHz, but band 7 at ff gives 609 MHz, so the fix
       is not met yet (doc/failures.md, ``ring_gain`` in ``signoff/pending``). The
       calibration case on the model is not built yet.
   * - R2
     - A trim that counts the divided clock scales the pump current as N²/Kvco, so
       it hits its clamp at N = 14 with a slow ring and leaves the loop gain 17 %
       low at N = 10.
     - fatal
     - The trim measures the loop gain itself, from counts at the low tap and at a
       second voltage reached by pumping CP1 alone for four periods.
     - Logic bench cases at N = 10 and 14 with Kvco 0.5 and 1.0 GHz/V (not built
       yet).
   * - R3
     - The beta multiplier's ±30 % goes straight into the loop gain, and at −30 %
       the loop peaks 2.83 dB.
     - fatal
     - The loop-gain trim corrects bias, capacitors, Kvco and N at once. ip is
       6 bits wide (codes 12 to 63).
     - Logic bench with the pump current ±30 % in the model, and the model's
       peaking row at ss and ff (not built yet).
   * - R4
     - With C1 < Cs the swap moves the proportional step from B to A after half a
       period. The per-cycle equations give 2.24 dB of peaking at nominal gain and
       2.9 dB at ×0.65.
     - serious
     - C1 = 4 pF ≥ Cs = 3 pF, C2 = 20 pF, α = 13/16, Ip1 = 35 µA. alpha codes are
       limited to 12 to 14.
     - filter_caps and delay_network carry these values. The model's bandwidth and
       peaking rows and the agreement row are not built yet.
   * - R5
     - 20 mV of supply ripple at 1 MHz with 40 dB of LDO rejection gives 53 to
       66 ps of output jitter at ss.
     - serious
     - LDO rejection of at least 46, 32 and 20 dB at 1, 5 and 20 MHz, with the ring
       and buffer terms added in phase.
     - LDO deck prints its rejection. The model's supply-jitter rows at ss are not
       built yet.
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
     - Logic bench cases (not built yet). See also C4.
   * - R8
     - The transistor loop was estimated near the 30-minute limit, and the fallback
       of ten cycles started in lock could not give spur, static phase and power.
     - serious
     - The loop bench times a 20-cycle transistor run first and logs the CPU time
       per VCO cycle. The fallback starts from the model's locked state.
     - Loop bench log (``loop.log``) and its ``cpu_ms_per_vco_cycle`` figure. The
       whole deck (791 transistors) took 2.3, 2.0 and 5.5 s of CPU a VCO cycle at
       tt, ss and ff in the CI run, so the closed run alone takes about 57, 50 and
       138 minutes, past the 30-minute mark. It runs in full all the same, and the
       log says so. At ff it passes the bench's limit. The fallback of the
       specification is not built yet.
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
     - Model test (not built yet).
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
       tt, within 0.001 at ss and ff. The logic case is not built yet and is
       listed in ``signoff/pending``.
   * - C2
     - In lock the divided-clock and reference edges coincide, so a synchroniser
       that captures the Gray count on the reference's rising edge can take the old
       or the new count from cycle to cycle. The running difference then moves by
       one and lock is never declared. A zero-delay RTL bench cannot show it.
     - serious
     - The logic must capture the Gray count on the falling edge of the reference,
       half a period away from the locked divider edge, and time that path.
     - Not built yet, listed in ``signoff/pending``.
   * - C3
     - With a model whose loop gain is 30 % off the transistors', settling time
       differs by only 16 % and the rms error by 4 %, so the agreement figure passes
       while the transistor bandwidth misses 3 MHz.
     - serious
     - The agreement figure must also hold the loop gain (or closed-loop bandwidth)
       fitted to both per-cycle responses, and report the largest of the three
       differences.
     - Not built yet (model), listed in ``signoff/pending``.
   * - C4
     - When the reference stops in lock at N = 12, DN discharges 7 pF at 5 mV/ns, and
       by the third divided cycle B is near 0.66 V, below the LDO's headroom. If the
       ring stops first, a watchdog clocked by the divided clock never fires.
     - serious
     - DN must time out after about 30 ns on a local delay, setting ref_lost and
       lol asynchronously, and B must be held at the search tap until the
       reference returns.
     - Not built yet (logic and watchdog), listed in ``signoff/pending``.
