Design review
=============

The plan was read, before any design work, by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and by
arithmetic on the kit's Liberty tables, without simulation. A second reading of the
plan added cases 8 to 12. Each case below held for the plan as first written, and the
design was changed as the table says.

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
       moves a 90 % reset past the next reference edge, which then finds the latch set
       and the ring running, so every second pulse is lost.
     - Breaks function under drift
     - The logic samples ``run`` at each rising reference edge. A ring still running
       there shortens the on-time limit by one DCO period, so pulses end inside the
       period again after one lost pulse.
     - logic test (overrun case); a whole-circuit case with a drifted word is listed
       as pending
   * - 9
     - The first pulse after calibration used the previous word, and ``hold`` fell a
       flip-flop delay after the rising edge that makes the set pulse, so the output
       latch could take the set while the run latch missed it.
     - Breaks function at enable
     - ``hold`` and ``pulse_en`` change only on falling reference edges. ``hold`` is
       released one falling edge after cal_done, together with the first codes from
       the new word. On disable ``pulse_en`` falls one falling edge before ``hold``
       rises.
     - logic test; a whole-circuit calibration through to the first pulse is listed
       as pending
   * - 10
     - The extracted-line rows would be judged on separately extracted tiles, which
       leave out coupling between columns and the array's ends.
     - Risk to the resolution and INL rows
     - The line bench runs on the netlist extracted from the whole array, in the
       array's own configuration, at every corner.
     - not built yet (listed as pending)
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
