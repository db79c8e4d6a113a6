Design notes
============

Each note is a design failure met while building the stage, with its cause and the fix.

Residue amplifier
-----------------

Low OTA gain
   A plain two-stage OTA gave about 53 dB, because the LV NMOS of SG13G2 has a low
   intrinsic gain (gm/gds of 20 to 35 even at L = 2 um). The first stage is now a
   telescopic cascode, which gives about 75 dB at slow.

Common-mode feedback of the wrong sign
   The CMFB first acted directly on the first-stage loads. Because the second stage
   inverts, that closed a positive loop. The CMFB now drives the loads through an
   inverting stage inside ``cmfb``.

Mirror ratios off by a third
   A 9 um load against a 2 um diode mirrored 5.9 times instead of 4.5, because of the
   narrow-width effect. Every mirror is now built from unit fingers.

Bias current moving with the supply
   The bias current changed by 4 to 6% between 1.08 and 1.2 V, through channel-length
   modulation of one core device and a weak start-up pull-down that left the start
   node at 0.25 V. With a 1 ms supply ramp the bias then took about 25 us to settle.
   The core device is cascoded (1.5% now) and the pull-down is stronger.

Residue memory from a weak reset
   The 1u/2u transmission gate that clears Cf was too weak at mid-rail at slow and
   left 0.15% of the previous residue, about 2 mV at the output, which put the slow
   departure from the fit at 0.66 mV. The gate is now 4u/8u, with a 2 um equaliser
   on the first-stage outputs.

Slow summing-node common mode after power-up
   The input common-mode level is a high-impedance node (about 50 kOhm onto 14 pF),
   so a run that did not start in phi1 took more than 15 cycles to settle at
   slow_cold. The benches start in phi1. In the real stage this is a one-time
   settling after power-up.

Loop-gain bench lost its operating point
   DC paths of 1 TOhm lost against the leakage of the open switches at 105 C, and the
   outputs went to a rail. They are 100 MOhm now, each scaled to its capacitive
   divider so that the loop gain is the same above and below their corners.

Start-up bench in phi2
   With phi2 held, the summing nodes floated up with vcm and turned the input pair
   off. The start-up bench holds ra in phi1 and reads the bias core current.

A failed measure voided the start-up run
   ``meas ... cross=last`` fails when the current never overshoots, and the run then
   counts as broken. The settling time is found from a vector expression instead.

Flash17 kickback stored by the CMFB
   In the clocked stage the output common mode at the end of phi2 sat 20 mV above vcm
   at tt and 50 mV above at fast_hot, although an operating point with the refresh
   relation imposed gave a few millivolts. The flash17 latch fires 1.5 ns before phi2
   ends and pulls the output common mode down by about 25 mV just as the sharing
   switches opened, so the refresh stored that level. The refresh capacitors now share
   in phi1 and are reset in phi2, with the output side opening on phi1e before the
   sense side, and the PMOS-heavy 2u/4u switches on the sense node are small balanced
   gates.

CMFB balance point away from vbp
   The sense-node level at which the OTA balances moved from vbp - 4 mV at tt to
   vbp + 22 mV at fast_hot, and that offset reached the output common mode one to one.
   The refresh reference is now a replica (a third of the control load driving a
   diode-connected copy of two control fingers), so it follows the balance point over
   the corners. The refresh capacitors are three times the sense capacitors, so an
   error falls to a quarter each cycle. The clocked error (``cm_error_mv`` of
   ``ra_linearity``) is 2.9 to 7.6 mV over the corners, against a 5 mV target.

Flash17 load costs common-mode margin
   The real flash17 on resp and resn, in place of a 60 fF estimate, took about 2 degrees
   from both margins and left the common-mode margin at 63.6 degrees at slow_cold. The
   CMFB redesign above brought it back to 70 degrees.

Gain drift at fast_hot
   The DC loop gain is 45 dB at fast_hot against 56 to 59 dB elsewhere, so the
   closed-loop gain there is 0.37% below its value at 27 C and 1.2 V, against the 0.2%
   target. Not fixed: it needs more OTA gain at high temperature and low supply.

Noise against power
   ``ra_noise`` gives 117 to 155 uV rms input-referred over the corners (135 uV at tt),
   against a 70 uV budget at 105 C. Noise goes as kT/(beta Cc) with the first-stage gm
   scaled to Cc, so halving it needs about four times the first-stage current. Scaling
   the first stage and Cc by 4 gave 87 uV at slow and 93 uV at fast_hot for 0.47 mW
   of whole-stage power, and 70 uV at fast_hot needs about 0.8 mW. The first stage was
   kept at its size, which meets the 58 dB row in the plan's budget and leaves the
   60 dB stretch open.

Extracted common mode far from vcm
   On the first extracted netlist of the drawn ``ra`` the output common mode at the end
   of phi2 was 36 mV above vcm at tt and up to 49 mV at fast, against 3 to 8 mV on the
   schematic, and the whole stage then read flash17 codes wrong (1.047 LSB6 at tt).
   Cause, found by removing groups of extracted capacitances from a copy of the netlist
   (ra_linearity's circuit, 13 cycles at tt): the gate stubs of the CMFB's nmos switches
   rose beside their drain stubs to the same channel, so each nmos clock coupled about
   1.2 fF onto the refresh node rp1/rn1 and 0.5 fF onto the sense node cmc, while the
   pmos clocks, wired the other way, coupled 0.1 fF: the two halves of each
   transmission gate no longer cancelled. The step at phi1e's fall lands on the sense
   node through the refresh capacitor, and the CMFB moves the output common mode by that
   charge over the two sense capacitors (about 5 mV a femtofarad). Without the clock
   couplings the error fell from 28 to 7 mV; the rest came from the sense node's track
   lying beside resp and otap only (3 fF more on the p side, moving the common mode with
   the residue). Fix in ``layout/ra.tcl``: the nmos switches of the CMFB and the two
   equalisers take their gates down to the channel below, where the clocks run behind a
   ground track, and the sense node's track lies between otap and otan. Extracted error
   at tt then 5.1 mV (13 cycles of that circuit in ngspice on the extracted netlist of
   commit c62dbc4); figures at every corner are in the datasheet.

Residue amplifier with margin
-----------------------------

These notes belong to the second revision of ``ra`` (review findings C1, C2, C3, C5 and
C10). Figures are from the schematic unless a note says otherwise, from draft netlists
simulated with ngspice at the five corners in the amplification phase (the circuit of
``ra_loop``).

Five stacked devices do not fit at 105 C and 1.08 V
   A first stage of tail, input pair, PMOS cascode, NMOS cascode and load needs the sum
   of five Vdsat plus five margins. In weak inversion Vdsat is about 0.15 V at 105 C, so
   the stack needs about 1.0 V with 50 mV margins, and at fast_hot the devices carry
   1.7 times the typical current, which pushes Vdsat to 0.16 to 0.24 V. The first-stage
   output level is set by the second stage's Vgs, so the slack cannot be placed freely
   either. Three ways round it were tried and recorded:

   * Dropping the PMOS cascode (tail, pair, NMOS cascode, load): every margin above
     20 mV except the loads, but the DC loop gain fell to 44.6 dB at tt and 28.8 dB at
     fast_hot.
   * Dropping both cascodes, with 2 um loads: 38 dB at tt.
   * Dropping the NMOS cascode, with 4 um loads and a 2 um second stage: 40 to 44 dB.
   * Keeping five devices with the input common mode and the PMOS cascode gate taken
     from replicas of the tail's and the pair's drain room, through rppd: worst margin
     about -10 mV. With rhigh, whose negative temperature coefficient makes the unit
     current times the resistor grow about as fast as Vdsat: 10 mV at slow (PMOS
     cascode) and 18 mV at fast_hot (NMOS cascode), 50 to 65 mV at the other corners.
     Doubling every width at the same current gave 13 and 18 mV.

   The last of these is built. The DC loop gain is 53 to 63 dB, the alpha1 drift from
   the trim condition is within 0.1%, and ``ra_op_margin`` stays open at slow and
   fast_hot with these figures.

Noise for power
   Twice the first-stage current and twice the Miller capacitance (1.4 pF) took the
   input-referred noise from 117 to 155 uV to 93 to 128 uV. A device breakdown of the
   .noise at fast_hot gave the input pair 61%, the controlled loads 24%, the
   second-stage load 9% and the stage-2 switches 6%, with 18% flicker. Three times the
   current and capacitance gave 84 to 113 uV for 0.08 mW more, so two was kept (stage
   power 0.37 mW at tt, aim 0.4 mW).

Common-mode feedback against a supply step
   The old CMFB drove its PMOS control device from a sense node held to ground by a
   1 pF capacitor, so a supply step moved the device's gate-source voltage and the
   output common mode by twice the step. The control is now a PMOS pair that compares
   the sense node with a refresh level vr taken from ground (one unit current into
   rppd). A supply move then leaves the balance alone: ``ra_supply_step`` gives 14 to
   26 mV against the old 245 mV.

Pair balance away from the refresh level
   With the pair's current mirrored into the loads, the output common mode sat 15 to
   33 mV below vcm. The loads' mirror ratio moved with their drain voltage (DIBL at
   slow_cold, where the loads sit at 0.17 V against the diode's 0.38 V) and the tail
   lost current through its own drain voltage at fast_hot, so the current the pair had
   to give at balance moved by up to 16%, and a pair in moderate inversion turns that
   into tens of millivolts. The pair is now wide (weak inversion), both of its drains
   see a diode, the load mirror takes the difference of the two halves on top of a
   fixed share (XMS), so the loop gain at the balance point is four times higher, and
   the fixed share runs through a cascode on vicm so that it sees the tail's drain
   voltage. The clocked error is then within about 5 mV over the corners on the
   schematic. A first version of the difference scheme oscillated, because the
   common-mode loop gain had risen fourfold: the sense node's capacitor to ground went
   from 0.73 to 2.9 pF.

Common-mode loop stuck at a rail
   From an operating point that leaves the sense charge wrong (the old transfer benches
   started that way), the loop saturates: the loads are off, the output common mode sits
   at a rail and the pair cannot see it, so only the refresh walks the charge back,
   about 0.15 of the error a cycle against the 2.9 pF. At slow this took 8 cycles, and
   the model's transfer, which scored from the fifth cycle, lost its first level (model
   SNDR 37 dB). The transfer benches now start from power-up with every node at zero and
   settle ten cycles. ``ra_cm_startup`` shows the start from zero at every corner.

Singular operating point in the phi2 benches
   The DC paths of ``ra_loop``, ``ra_noise`` and ``ra_op`` moved the sense node until
   the output common mode was vcm, a current that does not depend on the sense node, so
   with the new pair the noise bench lost its operating point at slow. The path now
   keeps the refresh relation (sense node minus vr equal to output common mode minus
   vcm), which also gives the operating point the CMFB's own balance.

Comparator and ladder
---------------------

Kickback from the tail node
   The tail floats up to the highest input gate voltage during reset. At the clock
   edge the input devices then drew about 28 fC from their gates and pulled tap 30
   down by 240 mV, which moved the trip points by more than 40 mV. The tail is now a
   weak 0.3u/1u device, and each tap that a flash uses has 2 pF of cap_cmim.

A starved tail was too slow
   A 0.15u/4u tail cut the kick but took 10 ns to decide 1 mV at slow_cold. The
   0.3u/1u tail takes 3.4 ns.

Latch offset reaching the input
   With the weak tail the latch NMOS offset reaches the input with a gain of about 0.6
   at the outer comparator. Moving the latch NMOS from 0.5 to 1 um2 took the sigma
   from 7.64 to 7.18 mV.

Singular operating point in the offset search
   The search's state capacitors had no DC path. Each has 1 TOhm to ground.

Sampling, DAC, decoder and clocks
---------------------------------

Inverted delay taps
   Each delay segment first had three inverters, so every tap inverted and the
   phases came out wrong. Each segment has two inverters now.

Overvoltage on the bootstrap cascode
   The cascode of the bootstrap switch saw 1.6 V at tt and fast, because its source
   floated low while the switch was on and the pull-down dropped it before the gate
   fell. A PMOS now holds that node at vdd while the switch is on, the cascode is
   wider with a weak, long pull-down, and a bottom-plate pull-down drops the gate by
   vin first. The worst is now 1.08 V at slow_cold.

Slow vcm switch on the sampling capacitors
   The 6u/24u switch was about 14 kOhm near vcm at slow_cold, because the NMOS is off
   there and the PMOS has only 0.6 V of drive, so the bottom plate was 0.27 mV off at
   the end of phi2. The PMOS is 96 um now, driven by the large clock driver.

Tracking error through the summing-node reset
   The reset switch on the summing node is in series with Cs while it tracks. With a
   12 um sampling switch the tracking error reached 0.45 mV at slow_cold. The switch
   is 24 um now, with a 0.8 pF boost capacitor.

Decoder latches without a start state
   In the crossings run, the DAC bench at ss with bcs passives, -40 C, stopped in its
   operating point: gmin and source stepping failed and the transient start gave up
   with too small a time step. The decoder's latches each hold a keeper loop that the
   operating point had to settle on a side of. The bench now gives each latch's store
   node the level its input has at t = 0 (every code bit and cal low) by initial
   condition; the operating point then converges by gmin stepping, and the bench met
   its figures at both crossings.

Whole stage
-----------

Output common mode held off by the CMFB
   The CMFB sets its sense node against vbp, and the first-stage loads took only two
   sevenths of their current from it. The current that the loads lack at the nominal
   point then had to come from an offset on the sense node, which put the output common
   mode 28 mV low at tt and 42 mV low at slow_cold (from the steady-state relation of
   the refresh at each corner). The outermost flash17 comparators compare resp directly
   with a tap, because the low device of each pair is off there, so their thresholds
   moved by twice that and the calibration levels of +-450 mV landed one code off. The
   loads now take six sevenths from the CMFB, through a control stage of three units,
   and the fixed part is sized to centre the error. An operating point with the
   refresh relation imposed then gave -12 to +10 mV over the corners, but the clocked
   stage showed more (see the notes on the CMFB above). The larger loop needed a larger divider capacitor and wider
   sharing switches to keep the common-mode phase margin above 65 degrees.

Flash17 kicked the residue it was deciding
   When the flash17 clock rises, the tails of sixteen comparators fall together and
   draw their gate charge out of resp and resn. With the amplifier's 10 MHz loop the
   residue dropped by 35 mV differential and 60 mV common mode within a nanosecond,
   while the comparators were still integrating. Each comparator input now sits behind
   50 kOhm of rppd, so a gate's kick stays on that gate for the first nanoseconds, where
   the signal and reference gates of a comparator near its threshold see about the
   same kick. The residue now drops by about 20 mV. The offset row was run again with
   the resistors (sigma 6.9 mV).

Sampling delay through the summing-node reset
   During tracking the current of Cs flows through the phi1e switches that hold the
   summing nodes, and the differential part went through both 4 um switches and the
   input common-mode node. The top plate therefore moved by that current times about
   2 kOhm, which acts as a sampling delay of several nanoseconds. Near the zero
   crossings of the near-Nyquist sine it put the residue 10 mV (tt) to 45 mV (slow)
   off, input-referred, and the whole-stage error reached 1.03 LSB6 at tt and 2.4 at
   slow with the calibration cycles exact. A 24 um phi1e switch now joins sump and
   sumn directly and carries the differential current.

Whole stage did not find its operating point at slow_cold
   The comparator tails in reset have no DC path, and neither has the sense node of
   the CMFB, so gmin and source stepping failed with NaN at slow_cold. Where the
   operating point did converge, at tt, it left the outputs at a rail and the first
   cycles were lost to the recovery. The bench now starts in phi1, gives every node
   1 TOhm to ground (rshunt), and holds the CMFB sense node at the level that its
   refresh settles to, at t = 0 only.

Time-zero source stalled the operating point
   The CMFB sense node was tied to its refreshed level by a current source active at
   t = 0 only. That closed the common-mode loop at DC, and with it gmin and source
   stepping failed at fast and fast_hot, so ngspice fell back to a transient operating
   point that took about 19 minutes, and stage1 at fast did not finish in 90 minutes.
   The operating point is now taken with the loop open: every comparator's SR latch
   starts reset by initial condition, and the sense node starts near its level. The
   bench then holds phi1 for 2 us while a weak source moves charge onto the sense node
   until the output common mode is vcm, and lets go before the clock starts. Every
   corner now converges by dynamic gmin stepping in seconds.

Start-up source rang at slow
   A 2 uS pull on the sense node, released after 500 ns, rang with the common-mode loop
   at slow and left the output common mode at 0.26 V when the clock started, so the
   first scored sample read two flash17 codes off. With the redesigned CMFB the loop
   holds the sense node at its balance point, so the pulled charge moves the outputs
   through the sense and refresh capacitors, and a 0.5 uS pull was then too slow
   (slow_cold started 200 mV low, 0.93 LSB6). The pull is now 2.5 uS, a time constant
   of 0.3 us, over a 2 us hold, and two warm-up cycles are left unscored.

Outermost flash17 thresholds follow the output common mode
   The flash17 comparators have one shared tail for the signal pair and the reference
   pair, so a difference between the residue's common mode and the ladder's 0.6 V
   moves their thresholds. At fast_hot a 20 mV shift moved the outermost threshold by
   more than 40 mV and the centre one by 4 mV (trip-point search of ``cmp_offset17``
   with the input common mode moved), which is why 50 mV of common-mode error there
   gave wrong codes. The residue amplifier now holds its output common mode within
   about 8 mV (see the CMFB notes).

References still charging after power-up
   The first power-up run of the whole stage ramped the references with the supply over
   200 ns, but their 10 Ohm and 100 nF settle with 1 us, so the first samples converted
   wrong (1.38 LSB6) and the stage seemed to use 1.47 mW, most of it charging the
   decoupling. The references come from outside the stage, so the benches now have them
   up before it on their own decoupling, and only the power-up record ramps them.

Conversion at tt decided by a few microvolts
   With the second residue amplifier the whole stage gives 0.766 LSB6 at tt against the
   0.75 row. The samples at -+529.7 mV leave a residue of 273.95 mV, 11.45 mV above
   the nominal flash17 threshold of 262.5 mV, and the comparator trips right there: with
   the output common mode 7 mV above vcm (the pair CMFB on commit 6789f10, before
   its share cascode) the same residue gave the upper code and 0.574 LSB6, and the first
   amplifier passed with 274.91 mV. Two effects meet at that sample. The residue at the
   extreme DAC codes is about 1% below the model (about 3 mV at the output, with the sign
   of the DAC code, in both amplifiers), and the flash17 threshold at 262.5 mV sits about
   4% high in the whole stage (about 20 mV high in the transfer bench). Neither is fixed,
   and the row stands in ``signoff/pending``.

Agreement at slow_cold with the replica input common mode
   The clean-clone run of commit e2f9eb4 gave 0.111% of agreement at slow_cold against
   the 0.1% row, with a sampling lag of 1487 ps against 459 ps for the first amplifier.
   The summing nodes now reset to the replica input common mode, 0.47 V at slow_cold
   instead of 0.21 V, so the NMOS reset switches have 0.26 V less gate drive at -40 C and
   1.08 V, and the top plates follow the input through a larger resistance. Not fixed:
   wider reset switches or a PMOS half would restore the drive.

Model and logic
---------------

Model residue off by 1.3% of the input
   The first model took every cap_cmim at 1.5 fF/um2 of area alone, which made Cs
   1.3% larger than the 32 DAC units (1998 um2 against 1972 um2), so the model's
   residue moved by up to 7 mV for a full-scale input while the transistors' did not.
   The kit's model card adds 0.04 fF/um of edge, which the small units have much more
   of, and with it Cs/Cdac is 1.0021. The model reads both terms.

Agreement missed where the sampling network is slow
   The agreement bench first took the input at the phi1e fall itself and missed its
   row at slow (0.187% of full scale), slow_cold (0.108%) and fast_hot (0.122%). The
   samples near the input's zero crossings were off by up to 4 mV: the bootstrap switch
   and the source impedance let the sampled charge lag the source by 0.4 to 1.3 ns,
   most at slow and slow_cold. The bench now runs ``blk_bootstrap`` at the same corner
   and the model takes the input that lag before each instant (0.009% to 0.090%).

Agreement deck held the cells twice
   The stage1 deck includes its cells through ``benches/lib/stage1_cells.inc``, which
   the command runner kept whole next to the signoff netlist, so ngspice stopped on a
   device defined twice. The runner now writes out an include that brings cell
   netlists in place, filtered like the deck itself.

Calibration start lost after reset
   The two-flop reset synchroniser holds the logic in reset for two edges after
   ``rst_n`` rises, so a ``cal_start`` pulse in that time was ignored. The harness
   waits two edges, and the datasheet gives the rule for the host.

RTL that Icarus did not elaborate
   Icarus refused an enum assigned from a conditional expression and warned on
   functions inside ``always_comb``. The RTL uses if/else and plain assignments there.

Conversions on stale constants
   After new trim words, ``dout_valid`` takes three edges to fall, and a first
   harness settled on the old value and converted with the old constants. It now
   waits at least three edges, and a test loads new words without a reset.

Harness builds side by side
   The model and logic benches of several corners built the Verilator harness into
   one folder at once. The build now takes a lock and a stamp of its sources.

Cell count of the correction
   The first RTL had 8928 generic cells. Narrower multipliers and an estimator that
   accumulates the two numerators directly, r (7 t1 t2 t3 - 2 S) and -r t1 t2 t3,
   brought it to 7301 (11034 placed standard cells after the flow's timing-driven
   synthesis).

Power estimate of the flow
   The flow's vectorless power propagated switching through the multipliers' XOR trees
   and gave 92 mW at typical. ``flow/logic_flow.py`` sets 0.1 transitions a clock
   period on every net, an assumption that the datasheet states.

Flow
----

Linearity bench timed out in CI
   With ``ra`` extracted, ``ra_linearity`` runs two 37-cycle transients (the corner,
   then 27 C and 1.2 V) in about 17 to 21 minutes a corner. In a clean-clone CI run of
   commit 83cf969 that shared the cores with the mismatch runs, it passed its 30-minute
   time-out at tt, slow and slow_cold, and the run was stopped. Its time-out is 45
   minutes now; the next two clean-clone runs took 17 to 21 minutes for it.

Netlists with missing symbols
   The machine sets ``PDK=sky130A``. The kit's xschemrc then stops before the project's
   symbol path is added, and every hierarchical cell netlisted with missing symbols
   (xschem exits with 10). The Makefile sets ``PDK`` to ``ihp-sg13g2`` itself.

Whole-circuit run limited by its print step
   ngspice takes the print step of ``.tran`` as the largest time step. With a 0.5 ns
   step two whole-circuit cycles took 313 s at tt, with a 5 ns step 209 to 223 s
   (the cells were still changing between those runs). The edges still get the small
   steps they need, and the conversion script reads the simulator's own points.

Supplies shorted after the gate symbols shrank
   When the merged gate symbols moved their pins, a vdd label in ``clockgen`` landed on
   the point of a vss label and joined the supplies. xschem exits with 10, so
   ``make netlists`` failed. The row was moved, and every symbol change is followed by
   a netlist comparison.

Rotated transistors netlisted with swapped pins
   xschem mirrors before it rotates, so the first drawing of the latch had its gate,
   source and drain swapped. Rotated devices are checked in the netlist.

OTA outputs lost their names
   The wire-load capacitors on the OTA outputs carried the outp and outn labels. When
   they were removed for the drawn ``ra``, the outputs netlisted as net1 and net2
   (xschem exits with 10). The labels sit on the drains now.

Comparisons inside ngspice's let
   ``<`` and ``>`` inside ``let`` are file redirections in nutmeg, so the first drift run
   wrote files named after numbers and printed nothing. The decks use ``lt`` and ``gt``.

No noise data with a save line
   A ``.save`` line in the deck blocks the output of ``.noise``, so ``ra_noise`` has
   none. Its DC paths are transconductors wired as 100 MOhm resistors, because real
   resistors of that size would add their own noise to the summing nodes.

Layout of ra
   The cap_cmim generator clamps w and l at 30 um, so the 32 um divider capacitor was
   painted by hand. A via4 on the MIM bottom plate inside the MIM area broke MIM.i, so
   the tab sits outside. Magic writes rppd without EXTBlock and LVS then saw no
   resistors, so ``layout/extblock.py`` adds the layer. Stubs from two device rows met
   in one channel, so tracks are ordered by row and the script stops on any clash.
   The summing-node tracks first coupled 6 fF to a CMFB refresh node on one side only,
   and they now lie between the vss and vicm tracks.


Bench without a row not run
   ``ra_noise`` had no row, and signoff runs only the benches that a row uses, so the
   clean-clone run left it out. The plan's 70 uV budget is now a stretch row, which
   prints the figure at every corner and gates nothing.

Sign-off run time
-----------------

The whole stage simulated twice a corner
   The agreement bench ran the stage deck a second time at every corner (8 normal and 4
   calibration samples), beside a transfer of ``ra`` and the ``blk_bootstrap`` lag, and
   started two ngspice runs while signoff counted it as one core. A clean-clone run took
   about 600 core-minutes. ``stage1`` is now the one whole-stage bench: it runs the stage
   deck, then the transfer of ``ra`` at the same corner, and gives the conversion error,
   the power and the agreement from that one run.

Solver and step of the stage deck
   Device evaluation takes about 90% of a whole-stage run, so the time follows the
   number of Newton iterations. On 8-cycle copies of the deck (2 normal samples, commit
   eb0891f) KLU took 282 s of CPU at tt and 330 s at fast. A truncation tolerance of 20
   saved 20% and 22% and moved no residue by more than 25 uV at the output, and reltol
   1e-3 saved 37% at tt but moved residues by 146 uV. Both together stopped with
   "timestep too small" at tt and at fast, and KLU with trtol 20 alone stopped the same
   way in a full run at slow_cold (at 7.53 us, on node vdd) and in two runs with 100 Ohm
   references. KLU alone and trtol 20 alone each finished slow_cold (666 and 684 s of
   CPU), so the deck keeps KLU alone. With it the stage converted as before on the old
   loads (``signoff sim`` at tt and fast on commit eb0891f): 0.5718 and 0.5325 LSB6
   against 0.572 and 0.533 in the last clean-clone run, and 0.2365 and 0.2383 mW against
   0.236 and 0.238.

Sampling lag taken from the bottom plates alone
   The first version of the agreement took the sampling lag from the bottom plates of Cs
   against the source (302 ps at fast_hot) and missed the row there, 0.1019%. The reset
   switches of the summing nodes carry the charging current of Cs, and the summing node
   holds Ctot vsum - Cs vbot when they open, so the held input is vbot - (Ctot/Cs) vsum.
   Across Cs without the weight (770 ps at slow) the row still missed at slow, 0.1177%.
   With the weight Ctot/Cs = 2.39 from the netlist the lag is 331 to 1302 ps and the
   figure 0.009% to 0.062% at the five corners (the data of ``signoff sim`` ``stage1`` at
   the five corners on commit 8e699c8, read again). A lag fitted to the residues
   themselves would be 15 to 20% longer still (560 ps at tt, about 1.5 ns at slow); the
   cause of that rest was not found.

Stage-2 phases renamed the phi2e vector
   Once the stage brought phi2e out for stage 2, ``v(xdut.phi2e)`` no longer existed,
   because a port takes the name of the outer net, and the first runs wrote no data. The
   decks and the conversion script read ``v(phi2e)``.

Residue transfers at a 0.5 ns step
   ``ra_linearity`` forced a 0.5 ns step over 37 cycles and ran a second transient at
   27 C and 1.2 V that the model bench repeats, so it took 703 s of CPU at tt. Against a
   reference with the 0.5 ns step and reltol 1e-5, the old deck's own residues were off by
   2.8 uV at tt and 7.8 uV at fast, and a 5 ns step at reltol 1e-5 moved them by 3.1 uV at
   fast. A 2 ns step at reltol 1e-5 with KLU stays within 0.6 and 0.7 uV of the reference
   and takes 266 s at tt and 242 s at fast for the corner's transient alone; the gain
   drift now comes from the model bench. The model's transfers take the same settings
   and run one after another (125 s at tt, 240 s at fast, against 169 and 313 s). Old
   and new figures at tt and fast: departure from the fit 0.00089 and 0.00091 mV, 0.00127
   and 0.00095 mV (reference 0.00092); SNDR after trim 59.783 and 59.785 dB, 59.937 and
   59.932 dB; calibration error 0.0537 and 0.0541 LSB. The trim words were made again
   with the new deck (tt 130670 against 130671, ss 130723 and -1 against 130736 and 0).

Routing of the correction logic
   Detailed routing took 26 of the flow's 33 core-minutes (two threads): its first pass
   left 3803 violations, nearly all Metal2 spacing and shorts, while Metal4 and Metal5
   were 3% and 1% used. One site of padding beside every cell and a 0.75 global-route
   adjustment on Metal2 move long vertical runs to Metal4, and the router finishes in
   four passes. The flow now takes 13.4 core-minutes, with 0 violations and setup and
   hold slack of 389.22 and 0.273 ns at slow and 395.58 and 0.114 ns at fast (10963
   cells, 124617 um2).

Sign-off run ended by the logic flow
   Sign-off starts the benches in the order of the rows, so the logic flow started after
   about 14 minutes, and on two threads its 9.1 minutes set the end of the rows: the
   clean-clone runs of commits 0cc467a and c78d8b2 took 32.2 and 31.3 minutes. On four
   threads the flow takes 6.2 minutes alone with the same routed figures and about the
   same CPU time, and the clean-clone run of commit d2682a4 took 29.3 minutes and 175.5
   core-minutes.

Bench time-outs on a slower host
   The clean-clone ``.ci/run`` of commit 134b796 ran on a 2.0 GHz 8-core host, where
   every bench took about 1.6 times the CPU of the run of b9c4e40 (``stage1`` 34.7
   minutes at tt against 20.4 to 22.5). ``ra_supply_step`` ran past its 5-minute
   time-out at tt and one more corner, so the spec check was an error and the run
   ended SIGNOFF FAIL; the model reached 22.1 of its 25 minutes and ``ra_linearity``
   18.3. Cause: the time-outs had been set at about 1.5 times the CPU time on a faster
   host, with no room for a slower one or for the rest of the sign-off beside them.
   Fix: each is about twice the largest wall time seen on the slower host
   (``ra_supply_step`` 15 minutes against 6.6 in the run of eece3ba, ``ra_linearity``
   40, the model 45); the clean-clone run of eece3ba, with 10 minutes for
   ``ra_supply_step``, passed.

Input common mode still settling during the first samples
   Read from the clean-clone run of commit b9c4e40 (stage1 data tables, extracted ``ra``,
   summing nodes read 230 ns into each cycle, while the phi1e reset holds them at the
   input common-mode node vicm): vicm comes up high after power-up and then falls
   slowly: at slow from 562 mV at 0.73 us to 354 mV at 10.73 us, still moving by 1 mV a
   cycle at 8 us; at slow_cold from 492 to 407 mV; at tt from 638 to 501 mV, settled
   after about 6 us. The first normal sample (3.27 us) is therefore taken with the input
   pair away from its final operating point, and it carries the largest difference from
   the model at every corner: 15.5 mV of residue at slow_cold, 7.5 mV at slow, 2.8 mV at
   tt. That one sample is most of the agreement miss at slow_cold. Cause, from the bias
   schematic: vicm is the drain of the diode-connected PMOS replica XM12 against a sink
   of one unit current (XM14), with 0.6 pF. The diode can source a large current but
   only XM14 pulls vicm down, and during power-up the summing nodes (about 7 pF a side,
   joined to vicm in phi1e) are lifted by the bottom plates, so vicm is pulled down
   again at the unit current. The transfer bench's levels are stepped while vicm still
   drifts, which may also explain the departure from the fit (125 uV) and the gain drift
   (+0.333 %) at slow_cold; that was not simulated. Fix, not yet built or simulated: a
   sink of several unit currents with the replica scaled to keep vicm's level (XM12 and
   XM14 four times wider, R3 a quarter as long), which also lets the transfer benches
   settle in fewer cycles.
