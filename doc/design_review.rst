Design review
=============

The plan of the stage was reviewed before design work started, by working concrete
cases through it by hand: headroom, range, stability and start-up at the worst corner
with real loads, the logic's sequences, and the simulation time of the longest run.
No circuit was simulated in the review. The plan was fixed before any circuit was
drawn, and every finding below carries the test or run that covers it. Findings whose
part is not built yet stand in ``signoff/pending`` until that part exists.

A second reading of the plan later added finding S1. A review of the first landing,
which ran every block on transistors, added findings R11 to R17. Once every row of the
specification was met, the complete stage was measured again (operating points of ``ra``
at the corners, the benches and their loads, the model and the logic rebuilt apart, and a
profile of the sign-off run), which added findings C1 to C10. C1, C2, C3, C5 and C10 are
taken by the second revision of the residue amplifier, and what it leaves open stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phases were placed before the clock edge that makes them. Built causally,
       phi2e falls just after clk rises while the logic changes t1..t3 on that same
       edge, so a sequence unit moving 1 ns before the residue is taken adds about 6%
       of the next step and alpha1 reads 6% low.
     - serious
     - Every phase is a delay after the clk edge that precedes it (``clockgen``), and
       cal, t1..t3 and the forced code sit in latches transparent only in phi1
       (``dac_decode``).
     - ``make race``: stage1 in calibration with t toggling every cycle and its
       edges at clk rise + 0, 1 and 3 ns. The residue at phi2e must hold within
       1 mV of its cycle's level and d2 must be right.
   * - R2
     - The agreement row compared residues taken on different flash codes and
       sampling instants, so a single different flash9 decision moved one residue by
       delta (3.6% of full scale against a 0.1% row).
     - serious
     - The model is driven with the transistor run's own d1 and t codes and phi1e
       instants, with offsets and noise off. Since finding C7 this is the ``stage1``
       run itself.
     - ``stage1`` at every corner in CI (``residue_rms_pct``). Its tests check
       known answers: identical residues give 0, one flash code off in 12 samples
       gives delta/sqrt(12), a sampling instant 1 ns late gives the input's slope
       times 1 ns, and a sample 0.5 mV above a flash9 threshold whose comparator
       decided the lower code still agrees, because the run's own code is used.
   * - R3
     - Calibration visits only abs(x) = delta/4 and 3 delta/4, so the estimator
       returns the cubic through those points, not the least-squares fit over
       +-0.75 delta. A fifth-order departure at the row's 0.6 mV costs 0.48 LSB of
       calibration error.
     - serious
     - Design targets of 35 uV departure at the trim condition and 0.1 mV at every
       corner. ``ra_linearity`` prints the fifth-order term and the predicted
       calibration bias 20.5 (a5/a1) s^5.
     - ``ra_linearity`` at every corner in CI, and the ``model`` bench, which
       prints ``cal_bias_lsb`` apart from ``cal_edge_err_lsb`` at every corner. A
       model test with a pure fifth-order residue gets 20.5 (a5/a1) s^5 with its
       sign.
   * - R4
     - The amplifier benches left out stage 2's sampling load, which nearly doubles
       the load and takes the phase margin from about 65 to about 50 degrees.
     - serious
     - A stage-2 stand-in (0.75 pF cap_cmim a side behind a switch closed in phi2,
       reset in phi1) loads resp/resn in every bench that drives them. In the whole
       stage it is clocked by the stage's own phi2e and phi1 (finding C4).
     - ``ra_loop`` pm_deg at tt and slow with and without the stand-in, recorded in
       the datasheet.
   * - R5
     - With a differential-difference input one device of each pair is nearly off
       at the outermost thresholds, so those comparators have about 1.4 times the
       offset of the centre ones, and a row measured at the centre could pass while
       the outer ones miss it.
     - serious
     - ``cmp_offset`` measures the outermost flash9 comparator (taps 2 and 30) and
       prints the centre one beside it. Input devices are at least 2 um2.
     - ``cmp_offset`` with 30 mismatch samples in CI; the ordering against the
       outermost flash17 comparator recorded once in the datasheet.
   * - R6
     - Over a finite window the sequence cross-moment P = sum(t1 t2 + t1 t3 + t2 t3)
       is not zero, and a plain correlation leaks the linear term into alpha3 by up
       to 0.13 LSB.
     - serious
     - The estimator solves the two normal equations with the window's own moments,
       or the generator emits all 8 patterns once per aligned block of 8.
     - The generator emits every pattern once in each aligned block of 8, in an
       order that a 16-bit LFSR chooses. ``logic_bench`` feeds a noise-free
       r = -a1 s S for 2^18 samples of the real sequences (alpha3 = 0 within one
       trim-word LSB, alpha1 exact to rounding), then a known cubic.
   * - R7
     - 24 whole-circuit cycles a corner would take 17 to 26 minutes, near the
       sign-off time-out, and the model bench repeated the whole circuit.
     - serious
     - stage1 runs 12 normal and 4 calibration cycles, and each bench's time was
       measured and set as its ``minutes``. The agreement first had a bench of its
       own, which simulated the stage a second time (finding C7).
     - Two whole-circuit cycles timed at slow_cold (``make timing``), and the wall
       and CPU minutes of every bench printed in the CI log by ``make times``.
   * - R8
     - An undecided flash9 comparator left the DAC unit at vcm while d1 has only two
       states, so the recombination was off by delta/2.
     - serious
     - A commit latch in ``dac_decode`` closes at phi2 rise and drives the DAC and d1
       alike, so a late decision only moves the residue inside the redundancy.
     - ``cmp_decision`` at slow_cold for 1 mV, 10 uV and 1 uV of overdrive, and
       stage1 at slow_cold with a DC input at a flash9 threshold
       (``make metastable``), recorded in the datasheet.
   * - R9
     - With a constant-gm bias the gain falls as 1/T^2 or faster, so a 60 dB DC gain
       at 105 C gives 0.36 to 0.48% of closed-loop gain drift after trim.
     - minor
     - DC gain of at least 66 dB at slow and a drift target of 0.2%.
     - ``ra_loop`` prints the DC loop gain at every corner, and the ``model``
       bench prints the drift of alpha1 and alpha3 from the trim condition of the
       same process at every corner.
   * - R10
     - With Cs = 2 pF the kT/C noise alone is 112 to 133 uV at 105 C, while 60 dB
       leaves 169 uV for everything but quantisation.
     - minor
     - Cs = 3 pF and 70 uV of amplifier noise, giving 165 uV in all.
     - The model's ``sndr_db`` against the stretch row at every corner, with the
       kT/C noise taken from the netlist's capacitors.
   * - S1
     - Production test calibrates and freezes alpha1 and alpha3 in registers. After
       a power cycle in the field, reset clears them and nothing can load them back,
       so the correction divides by a reset value. Every row could still pass,
       because the benches calibrate and convert in one powered session.
     - serious
     - alpha1 and alpha3 become inputs of the correction with a defined format, and
       the estimator's words become outputs that the microcontroller stores.
     - ``logic_bench`` calibrates, resets, loads the saved words on ``alpha1``
       and ``alpha3`` and converts with the estimator idle, against the real-number
       correction.
   * - R11
     - At fast_hot three of four calibration cycles and two normal samples came out
       one flash17 code off (conversion error 1.04 LSB6). The output common mode at
       the end of phi2 sat 40 to 50 mV above vcm, and the flash17 comparators share
       one tail between the residue pair and the ladder pair, so their outer
       thresholds moved by more than 2 mV for each millivolt.
     - serious
     - The CMFB refresh shares in phi1, away from the flash17 kickback, against a
       replica of the OTA's balance point, with refresh capacitors three times the
       sense capacitors. The clocked common-mode error is now 3 to 8 mV.
     - ``stage1`` at fast_hot in CI, and ``ra_linearity`` printing ``cm_error_mv``
       at every corner.
   * - R12
     - At slow one sample came out one flash17 code low (1.07 LSB6). The output
       common mode was 25 mV high there, and with the new start the first samples
       also read a common mode still settling from the operating point.
     - serious
     - The CMFB fix of R11, a slow start-up source that holds the output common mode
       at vcm before the clock starts, and two unscored warm-up cycles.
     - ``stage1`` at slow in CI.
   * - R13
     - stage1 at fast did not finish in 90 minutes. A current source active at t = 0
       closed the common-mode loop at DC, gmin and source stepping failed, and ngspice
       fell back to a transient operating point of about 19 minutes.
     - serious
     - The operating point is taken with the loop open (initial conditions on the
       comparators' SR latches and the CMFB sense node), and the bench holds phi1 for
       2 us while a weak source settles the common mode. Every corner converges by
       gmin stepping in seconds.
     - ``stage1`` at all five corners in CI, with each bench's time printed by
       ``make test``.
   * - R14
     - The xschem schematics were written from SPICE cell sources by a generator, so
       every leaf cell had two sources, and two families of identical gates existed.
     - minor
     - The schematics are the only sources, with each device's reason beside it. The
       generator and the SPICE sources are gone, and the gates are one set named by
       function and drive.
     - ``tests/test_schematics.py`` checks each netlist's ports against its symbol.
       The netlists were compared device by device before and after.
   * - R15
     - ``ra_loop`` ran on a copy of ra's top level, so it could not run on the
       extracted netlist, and it loaded the residue with a 60 fF estimate.
     - serious
     - ra brings the OTA outputs out as ports (otap, otan) beside resp and resn, and
       the stage joins them. ``ra_loop`` probes the cell itself between them, loaded
       with the real flash17.
     - ``ra_loop`` on the extracted ra in ``signoff/viepipe.toml`` and
       ``signoff/ra.toml``, at every corner.
   * - R16
     - Amplifier noise was known only from a .noise run outside the benches (about
       140 uV against a 70 uV budget).
     - minor
     - ``ra_noise`` integrates the .noise of ra in phi2 with its capacitors and
       loads and refers it to the stage input. Meeting 70 uV needs about 0.8 mW of
       stage power, so the first stage was kept and the trade recorded.
     - ``ra_noise`` at every corner in CI. The 70 uV target stays open in
       ``signoff/pending``.
   * - R17
     - The flash17 offset record (7.4 mV) predated the comparator gate resistors.
     - minor
     - Run again.
     - ``cmp_offset17`` with 30 samples at tt, recorded in the datasheet.
   * - C1
     - In the amplification phase the OTA's tail PMOS is 47 mV into triode at slow,
       and at fast_hot the tail, the PMOS cascode and the NMOS cascode are 68, 11 and
       67 mV into triode. The input common mode (bias current times about 84 kOhm of
       rppd) rises from 0.21 V at slow_cold to 0.53 V at fast_hot while the PMOS
       threshold falls, so the DC loop gain drops to 45 dB at fast_hot.
     - serious
     - The input common mode and the PMOS cascode gate come from replicas of the tail's
       and the pair's drain room through rhigh, whose temperature coefficient makes the
       drop follow Vdsat, and the cascode and load devices are wider. Five stacked
       devices cannot all keep 50 mV at 105 C and 1.08 V, and the four-device stacks
       tried lose 15 to 30 dB of loop gain (design notes).
     - ``ra_op`` (project row ``ra_op_margin``, at least 50 mV) at every corner in CI,
       with ``ra_loop``'s DC loop gain beside it. Met at tt and fast, missed at slow,
       slow_cold and fast_hot, open in ``signoff/pending`` with the attempts.
   * - C2
     - With the 27 C words the model gives 58.91 dB at fast_hot, against 59.54 dB with
       words estimated there. Over 20 model seeds fast_hot gives 58.84 +- 0.24 dB,
       worst 58.35 dB, against the 58 dB row.
     - serious
     - C1's loop gain, for a gain drift within 0.1%, and the model prints the SNDR
       spread over 20 fixed seeds beside the seed of the row.
     - ``model`` at every corner in CI, printing the mean, worst and spread of the
       SNDR over 20 fixed seeds and the alpha1 drift. The drift is within 0.1% except
       at slow_cold (``signoff/pending``).
   * - C3
     - The whole-stage bench starts the common-mode loop with a behavioural current
       source on the CMFB sense node, initial conditions and ``rshunt``. The start-up
       bench holds static phases and reads only the bias current, so convergence of
       the clocked common-mode loop from a rail is not shown.
     - serious
     - The stage starts by itself from power-up, with a start phase inside the circuit
       if it needs one.
     - The whole-stage benches start from power-up with the clock running and no
       source, initial condition or shunt resistor from the bench. The CMFB compares
       the sense node with a fixed refresh level, so the refresh restores a quarter of
       an error each cycle. ``ra_cm_startup`` (project row, at most 10 cycles, 1 us
       ramp) at every corner in CI, and ``make powerup`` (the whole stage, supply and
       references ramped over 10 us at slow_cold and fast_hot, every sample from
       20 us scored) and ``make slowramp`` (1 ms ramp) recorded. The row misses at
       slow_cold, where the static error is 7.5 mV (``signoff/pending``).
   * - C4
     - The stage-2 stand-in was clocked by ideal pulses pinned at clk + 0.5 ns, the
       phase lines, decoder outputs and comparator outputs that run across the arrays
       carried no wire capacitance, and ``ra_startup`` loaded ra with a 60 fF estimate
       for flash17.
     - moderate
     - The stand-in is clocked by the stage's own phi2e and phi1 (``stage1`` brings
       them out for stage 2). ``clockgen``, ``dac_decode`` and ``strongarm`` carry wire
       estimates sized from the drawn ra's extracted capacitance per micrometre and
       the lengths the arrays need. ``ra_startup`` loads ra with the real flash17.
     - Every row of ``signoff/viepipe.toml`` at every corner in CI with these loads
       (``stage1``, ``ra_startup``, ``cmp_offset``).
   * - C5
     - ``ra_noise`` holds the bottom plates on ideal sources (the DAC and vcm
       switches' noise, about 6 uV, is missing) and integrates from 1 kHz, and stage
       2's own kT/C on 0.75 pF (about 29 uV input-referred at 105 C) is in neither the
       bench nor the model.
     - moderate
     - Real switches on the bottom plates, integration from one over the record
       length, and stage 2's kT/C in the model.
     - ``ra_noise`` takes the Cs and DAC plates through their phi2 switches, divides
       by the closed-loop gain it measures and integrates from 2 MHz/4096; ``model``
       adds stage 2's kT/C. Both at every corner in CI.
   * - C6
     - The benches fed the references through 10 Ohm and 100 nF. Each phi2 takes about
       0.9 pC from each reference, and with 1 kOhm and 100 pF the reference dips 9 mV
       and about 0.9 mV remains after 235 ns, roughly 0.9 mV input-referred on a full
       code. Only its code-independent part is trimmed.
     - moderate
     - The datasheet states the largest source resistance and the decoupling at which
       the stage still converts.
     - ``make records`` (``stage1_reference``): the whole stage at tt with the
       references' source resistance and decoupling swept, recorded in the datasheet.
   * - C7
     - A clean-clone sign-off run took about 84 minutes on 8 cores and about 600
       core-minutes. The agreement bench simulated the whole stage a second time at
       every corner, ``ra_linearity`` forced a 0.5 ns step and repeated the model's
       transfer at the trim condition, the whole stage spent 38% of its time at fast
       factorising with the default solver, and the flow took 81 core-minutes.
     - serious
     - The locked agreement row reads ``stage1.residue_rms_pct``, so the stage is
       simulated once a corner. Step, tolerance and solver changes, each checked
       against the old figures at tt and fast (design notes), and the flow's settings.
     - The clean-clone ``.ci/run``, timed, with every bench's wall and CPU minutes
       printed by ``make times``.
   * - C8
     - The correction buys little: trimmed against untrimmed SNDR is 59.78 against
       59.32 dB at tt and 58.91 against 57.10 dB at fast_hot, and the alpha3 words are
       0 at every process. With 27 C words the model needs about 42 dB of loop gain at
       fast_hot to stay above 58 dB, because the gain drift grows as the amplifier
       weakens.
     - for the plan
     - None in this stage's production-trim mode. A weak amplifier needs words that
       follow temperature, which is the background tracking planned as later work.
     - Kept for the plan of the tracking mode. The model prints trimmed and untrimmed
       SNDR and the alpha1 drift at every corner.
   * - C9
     - The datasheet said that noise alone holds back the 60 dB stretch, which is
       wrong at fast_hot (C2). The conversion row (18.75 mV) cannot see a 2% residue
       gain error. At ss and -40 C the outermost flash9 comparator's far device is
       nearly off, so its threshold moves systematically at cold, while the offset row
       samples only mismatch.
     - minor
     - The datasheet is corrected and says that only the agreement row guards the
       transistor-level accuracy of the residue, and notes the cold threshold shift of
       the outermost comparators.
     - The datasheet (results and comparators).
   * - C10
     - A supply step of 10% in 1 us moved the output common mode by about twice the
       step and for three to four cycles, and five of fourteen samples converted wrong
       (up to 5.4 LSB6 at tt), because the CMFB held its level as charge that moves
       with the supply.
     - serious
     - The CMFB's control is a PMOS pair that compares the sense node with a refresh
       level taken from ground, so the balance does not move with the supply.
     - ``ra_supply_step`` (project row, at most 60 mV) at every corner in CI, and
       ``make supply``: the whole stage through the step at tt and fast_hot, every
       sample scored.
