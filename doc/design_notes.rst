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
   and the fixed part is sized to centre the error. It is now between -12 and +10 mV
   over the corners. The larger loop needed a larger divider capacitor and wider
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

Flow
----

Netlists with missing symbols
   The machine sets ``PDK=sky130A``. The kit's xschemrc then stops before the project's
   symbol path is added, and every hierarchical cell netlisted with missing symbols
   (xschem exits with 10). The Makefile sets ``PDK`` to ``ihp-sg13g2`` itself.

Whole-circuit run limited by its print step
   ngspice takes the print step of ``.tran`` as the largest time step. With a 0.5 ns
   step two whole-circuit cycles took 313 s at tt, with a 5 ns step 209 to 223 s
   (the cells were still changing between those runs). The edges still get the small
   steps they need, and the conversion script reads the simulator's own points.
