Design review
=============

The plan was read, before any design work, by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and by
arithmetic on the kit's Liberty tables, without simulation. A second reading of the
plan added cases 8 to 12. Each of these held for the plan as first written, and the
design was changed as the table says. Cases 13 to 16 were found in the first
whole-circuit runs on the schematic and in a reading of the plan for the drawn core,
and case 17 by the logic bench's drift sweep around the real-number model. Cases 18
to 21 come from a reading of the plan for the set edge from the DCO and the phase
offset, by one reviewer who had the specification, the plan and the project, again
without simulation; the same reading gave case 22 and, for spread spectrum, case 23
and the spread-spectrum halves of cases 20 and 21.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ring of the start gate and a 15-NAND path has 16 inversions and latches.
       A NAND with a doubled load on top gives 17 stages of about 17.45 NAND delays,
       so T_DCO is about 17.5 steps and the span error 1.45 to 2 LSB at every corner.
     - Breaks the span row
     - 15 inverting stages that add up to 16 NAND delays: the start gate, the
       13-NAND path of code 5 and one NAND loaded for two NAND delays.
     - line bench, span row at every corner
   * - 2
     - ``run`` falling at the end of the calibration window clears the edge counters,
       which are clocked by the DCO, so the read returns cal_word = 0.
     - Breaks function
     - ``run`` resets only the coarse counter and ``arm``. The reference domain holds
       the edge counters cleared outside the window and releases them half a
       reference period before it opens.
     - calibration bench (cal_word and its error), logic test
   * - 3
     - DCO-domain paths of half a period: a flip-flop's clock-to-output fills the
       slow corner's half period, and ``arm`` on the falling edge misses at the fast
       corner. The ngspice benches cannot show it, because the logic in d_cosim has
       no delay.
     - Breaks the flow_setup row and silicon function
     - ``arm`` is registered on a rising edge from the compare on the next count and
       reaches the line through the kit's clock gate. The flow times each corner at
       16 times its least step, which a project row holds at 155 ps or more at the
       slow corners.
     - step_slow row; flow bench (not built yet)
   * - 4
     - Nothing forces the outputs low: with ``en`` low or during calibration q_ls stays
       high, and a latch that powers up set keeps q_hs high.
     - Breaks function
     - ``hold`` resets the output latch and the run latch and forces both outputs low.
       The logic asserts it under ``rst_n`` and while disabled or calibrating.
     - hold_outputs row (pwm bench); logic test
   * - 5
     - A duty code below the offset makes on_steps negative, which wraps and is clamped
       to about 91 ns.
     - Breaks function
     - on_steps saturates at zero, which gives the shortest on-time of K_off steps.
       A duty code of 0 gives no pulse.
     - logic test at D = 0, 1, the threshold and its neighbours, and 2047, at words
       333 and 2000
   * - 6
     - An asynchronous stop can clip a DCO half-cycle to a pulse shorter than a
       flip-flop's minimum pulse width.
     - Risk to function
     - The stop takes effect when the ring's feedback node reaches its idle level.
       The calibration error grows to two counts.
     - cal_word_error row; codestep bench
   * - 7
     - The kit's NAND2 cells have high-Vt PMOS, so the step at the slow corner reaches
       262 to 300 ps with wire loads.
     - Risk to the resolution row
     - The element's NANDs are the project's own on pfet_01v8 and nfet_01v8, the
       signal on the fast input.
     - resolution and step_slow rows at every corner
   * - 8
     - Calibration runs only at enable. A supply or temperature drift of 12 % after it
       moves a 90 % reset past the next reference edge. Cutting the on-time limit by
       16 steps at each overrun needs five cuts at tt (word 927 where 828 is right)
       and loses a pulse in every second period meanwhile.
     - Breaks function under drift
     - The logic samples ``run`` at each rising reference edge. A ring still running
       there loses that period's pulse, and the limit is cut at once by an eighth of
       the word, which the next period's codes already take. A drift of up to 12 %
       then loses no further pulse.
     - drift_lost row (drift bench at tt, at most one lost pulse); Icarus test at the
       four corners' words and at 333 and 2000
   * - 9
     - The first pulse after calibration used the previous word, and ``hold`` fell a
       flip-flop delay after the rising edge that makes the set pulse, so the output
       latch could take the set while the run latch missed it.
     - Breaks function at enable
     - ``hold`` and ``pulse_en`` change only on falling reference edges. ``hold`` is
       released one falling edge after cal_done, together with the first codes from
       the new word. On disable ``pulse_en`` falls one falling edge before ``hold``
       rises.
     - logic test; first_pulse bench (the whole circuit from enable to its first two
       pulses at every corner, ``make first-pulse``, outside CI for its run time)
   * - 10
     - The extracted-line rows would be judged on separately extracted tiles, which
       leave out coupling between columns and the array's ends.
     - Risk to the resolution and INL rows
     - Every bench simulates the netlist extracted from the whole drawn array, and
       the array has a configuration of its own with DRC, LVS and its step.
     - resolution, span, INL and DNL rows on the extracted array; array_resolution
       row in the array's configuration
   * - 11
     - Coarse code 0 cannot be produced: ``run`` holds ``arm`` low until the first DCO
       edge, so that edge can never enter the line, and the count never matches.
     - Breaks short on-times
     - The second DCO edge is coarse 0. K_off counts the first DCO period, and the
       first edge decodes ``arm`` from the settled coarse code.
     - coarse_boundary row (codestep bench, first period at coarse 0)
   * - 12
     - ``hold`` resets the DCO run latch while the logic calibrates, so the ring never
       runs; dropping ``hold`` instead leaves q_ls high through the calibration.
     - Breaks function
     - ``free``, sampled on the rising reference edge in the DCO, overrides the reset
       of the run latch by ``hold``. ``hold`` still forces both outputs low, and
       ``free`` is cleared under ``rst_n``.
     - calibration bench with the latch present: calibration_outputs row
   * - 13
     - The line bench's restart window was a table by process (12 ns at ss) against
       11.7 ns of activity at ss on the schematic, so a slower extracted array or a
       crossing corner would run one code into the next.
     - Risk to the line rows
     - The line bench sweeps the array alone, one clk_dco pulse a code in 12 ns
       windows, and fails unless the line is idle 1 ns before each reference edge; the
       DCO's period comes from the DCO alone in the same run. The model bench, which
       runs rivel_core whole, keeps restart windows that follow that period.
     - line and array benches at every corner, line bench at the crossings
   * - 14
     - At ff_cold the whole-circuit deck's operating point needed gmin stepping and
       put both outputs at 0.70 V at time zero. The hold rows read 0 only because
       0.70 V is under half the supply.
     - Hides a start-up fault
     - Whole-circuit decks start from a dead supply ramped in 10 ns with ``hold``
       asserted, and both hold rows count time above a tenth of the supply.
     - hold_outputs (pwm bench) and calibration_outputs (calibration bench) rows
   * - 15
     - The driving chain's race margins were measured once in a deck that was not
       kept, and case (4.4.8) had its edges only 15 ps apart at ss_hot on the
       schematic. Wiring on s in the drawn chain could close that gap.
     - Risk to the glitch row
     - A chain bench on the extracted array steps the codes with the line idle and
       prints the output's worst excursion and the race margins of the reference
       thesis's cases (4.4.6) to (4.4.9).
     - chain_output row at every corner (CI: each code up and down by 1 and by 15);
       ``make chain`` runs all 240 changes
   * - 16
     - The corners cover slow with low supply and fast with high supply only.
       Slow process with high supply and cold, fast with low supply and hot, and the
       skewed processes can each shift the balance of the line against the DCO, the
       chain's races and the latch's dead time.
     - Risk to every row
     - ``make crossings`` runs the chain, line, calibration and pwm benches at
       ss 1.98 V -40 C, ff 1.62 V 85 C, sf 1.62 V 85 C and fs 1.98 V -40 C.
     - recorded in the design notes (Crossings)
   * - 17
     - A drift that ends a pulse less than a DCO period before the next reference edge
       (3 to 4 % at code 2047, 8 to 10 % at 90 % duty, at tt) lets that edge restart
       the ring while it is still returning to its idle phase. ``run`` never falls,
       the coarse counter is not loaded again and wraps, and q_hs stays high for
       about 128 DCO periods.
     - Breaks function under drift
     - The reference edge's sample of ``run``, taken through two DCO flip-flops,
       loads the counter again when the line has already been entered in that run,
       and the overrun that follows a cut takes no second cut.
     - logic bench (drift sweep of 1 to 11 % at two duty codes, drift at every
       corner's word); drift bench at tt; a whole-circuit run at a 9 % drift,
       recorded in the design notes (Drift)
   * - 18
     - At phase 0 every set falls on the first DCO edge of a run, so ``arm_set`` must
       be high before the run. Raised on the falling reference edge, the set gate
       passes every edge of a ring still running from the period before (tt, 90 %:
       the latch sets again about 0.3 ns after the reset, a 1 ns pulse on q_ls and
       the next pulse 8 ns long). Raised on the rising edge, it misses the first DCO
       edge at ss_cold (1.23 ns of flip-flop and setup against 1.08 ns). A reset on
       the first edge leaves the chain 85 to 150 ps to settle.
     - Breaks the on-time and glitch rows
     - No event is ever placed on the first DCO edge of a run. Both gates are armed
       on it at the earliest by the DCO domain, so E_s and E_r each hold one DCO
       period (27.1 to 28.1 steps at the four corners).
     - phase bench at every corner (phase rows); pwm and codestep benches (ontime,
       glitch and coarse_boundary rows); logic bench (the gates' edges in every
       period)
   * - 19
     - A reset carried into the next period is lost: duty 0 drops that period's
       restart and q_hs stays high; ``en`` falling gives a 74 ns pulse in place of
       50 ns; a duty drop from 90 % to 10 % at phase 1024 puts two resets in one
       period and the output stays high for 110 ns.
     - Breaks function
     - A carried reset is committed: its period restarts the ring whatever ``duty``,
       ``en`` and ``pulse_en`` say, ``hold`` rises only after it, and a pulse whose
       reset would share a period with a carried reset is skipped.
     - logic bench (duty 0 and ``en`` falling with a reset carried, the duty drop at
       phase 1024 with one skipped pulse, every phase code at three words); phase
       bench
   * - 20
     - The on-time limit W - 32 cuts a 90 % pulse at full spread, and a limit of
       T_i - 32 lets the next set land before the previous reset when a set moves
       early out of its stretch, so that pulse is lost. The set-error budget of 40
       steps is exceeded where the set's and the reset's stretches join at short
       on-times.
     - Breaks a row, or function at high duty
     - The on-time limit is the period less 32 and 16 steps; each set comes at least
       16 steps after the previous reset; the set-error budget is taken from the
       union of the stretches. On-times under 16 steps are raised to 16, and a duty
       code of 0 gives no pulse.
     - logic bench (every phase code at duty 0, 1, the floor and limit thresholds,
       10, 50 and 90 % and 2047). Two of its checks stand as listed misses: at word
       2000 the 16-step floor is 0.8 ns, under the 1 ns runt width, and after a duty
       change a deferred set can land up to 39 steps beyond the set-error budget
       (design notes, Logic bench). With spread spectrum: logic bench at 90 % and
       full duty at full depth (no pulse skipped or lost, on-times of D T_i / 2048),
       entering and leaving at every phase code; spread bench at every corner. Two
       more checks stand as listed misses there: sets near the on-time limit beyond
       the set-error budget, and at word 2000 a q_ls pulse of 0.55 ns between a carried
       reset and a set 16 steps later (design notes, Spread spectrum).
   * - 21
     - An overrun cuts only the on-time limit, but at a late phase the overrunning
       event is a set or a reset placed near W - 32. With a word 5 % high the limit
       falls to its floor in about 13 us, and at phase 1843 with the drift bench's
       word every set lands after the next reference edge. The DCO domain's reload
       covers only the line.
     - Breaks function under drift
     - An overrun also pulls the end of both windows in by an eighth of the word, a
       committed reset that the lost period held is placed at code 0 of the next
       period, and a ring that a restart resumes with every event passed is stopped
       by the line at once, whichever event was pending.
     - logic bench (drift of 5 and 12 % at phase 0 and 1843, at three words and two
       duty codes, with and without spread spectrum at full depth; the drift sweep
       of 1 to 11 %); drift bench at tt
   * - 22
     - The spread bench as planned (entering, a crossing, a period without a set, a
       move out of a stretch, leaving) runs 10 to 11 periods with the ring on 75 to
       95 % of each: about 1 us of ring a corner, 200 run-minutes against a budget
       of 100.
     - Breaks the CI budget
     - Three pulses a corner at full depth from a phase, computed from the word, and
       a modulation start that put a crossing pulse, a period without a set and a
       move out of a stretch inside them; leaving the mode is shown in the logic
       bench.
     - CI time record (design notes, CI time with spread spectrum); the spread bench
       exits with an error if any of its three cases is missing
   * - 23
     - Leaving spread spectrum at the live depth never ends if ``ss_depth`` is set
       to 0 first: the period stays T_CLK and the sets never return to the phase
       offset.
     - Breaks function
     - Leaving runs at the full depth, T_CLK (1 + 31/256), whatever ``ss_depth``
       reads, and its last period is exactly the distance left to the offset.
     - logic bench (leaving at ``ss_depth`` 0; entering and leaving at every phase
       code at words 333 and 2000, each within 9 pulses and exactly back at the
       offset)
