viepipe stage 1 datasheet
=========================

viepipe is the first stage of a 10-bit, 2 MS/s pipelined ADC on IHP SG13G2. A
bootstrapped NMOS switch samples the 1.2 Vpp differential input onto 3 pF a side,
a 9-level flash of StrongARM comparators decides on the live input at the same
instant, and a 33-level cap_cmim DAC subtracts its code from the sampled charge. A
two-stage Miller OTA with switched-capacitor CMFB amplifies the residue by 4 onto
0.75 pF feedback capacitors, and a 17-level flash of the same comparator digitises it.

The residue amplifier ``ra`` is drawn in Magic (``signoff/ra.toml``: DRC, LVS, its loop
on the extracted netlist and two planted faults), and every bench that includes it,
the whole stage too, simulates its extracted netlist (see `Layout of the residue
amplifier`_).

The amplifier is weak on purpose, so its gain error and third-order distortion are
measured once at production test and cancelled in logic. In calibration mode the stage
holds its input at zero and three +-1 sequences move the DAC by S = t1 + t2 + t3 units
of delta/4. The correction logic (`Correction logic`_) correlates the back end's residue
word with the sequences and with t1 t2 t3, freezes the two trim words alpha1 and alpha3,
and in normal mode corrects the residue and recombines it with the flash code into 10
bits. A behavioural model in Python (`Model`_) takes its parameters from block
simulations of each corner and gives the SNDR and the calibration error, which are too
long to simulate on transistors.

Corners
-------

=========  =======  ======  =====  =========
corner     process  supply  temp   passives
=========  =======  ======  =====  =========
tt         tt       1.2 V   27 C   typical
slow       ss       1.08 V  105 C  wcs
slow_cold  ss       1.08 V  -40 C  wcs
fast       ff       1.32 V  -40 C  bcs
fast_hot   ff       1.08 V  105 C  bcs
=========  =======  ======  =====  =========

Ports
-----

==================  =========  ====================================================
port                direction  meaning
==================  =========  ====================================================
vdd, vss            supply     1.2 V nominal (1.08 to 1.32 V)
vinp, vinn          in         analog input, 1.2 Vpp differential around vcm
vcm, vrefp, vrefn   in         0.6, 0.9 and 0.3 V from the bench
clk                 in         2 MHz, 50% duty; every phase is a delay after its edge
cal                 in         calibration mode: input held at zero, flash code forced
                               to mid-scale, sequences added to the DAC
t1, t2, t3          in         sequence bits for the coming cycle (1 is +1, 0 is -1),
                               changed after clk rises and taken while phi1 is high
d1_0 .. d1_7        out        committed flash9 thermometer code, valid 2 ns after phi2
                               rises and held for a cycle
d2_0 .. d2_15       out        flash17 thermometer code, decided at phi2e fall and held
                               for a cycle
resp, resn          out        residue, 4 (vin - V_DAC), to stage 2
phi1, phi1b         out        clockgen's phi1 and its complement, for stage 2's reset
phi2e, phi2eb       out        clockgen's phi2e and its complement: stage 2 samples the
                               residue while phi2e is high and holds it from its fall
==================  =========  ====================================================

The references must come from sources of at most 10 Ohm each, decoupled by 100 nF,
which is how every bench feeds them. The ladder draws 31 uA from vrefp into vrefn at tt,
so a source resistance R narrows the reference span by 62 uA times R, and each phi2 takes
about 0.9 pC from each reference. With 30 to 300 Ohm on vrefp, vrefn and vcm alike, and
either 100 pF or 1 nF of decoupling, the stage still meets the all-corner conversion row
at tt (0.766 LSB6, one or two near-full-scale samples one flash17 code off) but not the
0.75 LSB6 row of the typical corner, and the decoupling made no difference. With 1 kOhm
it converts with 2.8 LSB6 (100 pF) and 3.5 LSB6 (1 nF).

==============  ==============  ======================  ==================
source          decoupling      conversion error at tt  run
==============  ==============  ======================  ==================
10 Ohm          100 nF          0.574 LSB6              ``stage1`` in CI
30 Ohm          100 pF, 1 nF    0.766 LSB6 (rms 0.383)  ``make reference``
50 to 300 Ohm   100 pF, 1 nF    0.766 LSB6 (rms 0.431)  ``make reference``
1 kOhm          100 pF, 1 nF    2.77, 3.52 LSB6         first sweep
==============  ==============  ======================  ==================

The ``make reference`` runs are ``stage1_reference`` of ``benches/records.toml`` on
commits 8e699c8 and 32180f1 (the same stage deck and cells as the CI run). The 1 kOhm
runs come from a first sweep on commit 1fef49d, whose deck also had a truncation
tolerance of 20 (see the design notes, Solver and step of the stage deck); its 300 Ohm
runs gave the same 0.766 LSB6 as the later ones.

The stage converts as ``vin = (4 p + S - 16) delta/4 + (q - 8) delta/8`` with
delta = 150 mV, p the number of d1 bits set, q the number of d2 bits set and
S = t1 + t2 + t3 in calibration (0 in normal mode).

Inside the stage, ``ra`` brings its OTA outputs out as ``otap`` and ``otan`` beside
``resp`` and ``resn`` (the feedback capacitors, the CMFB and the output equaliser).
The stage joins them, and the loop-gain bench breaks the loop there.

Correction logic
----------------

The harmonic distortion correction is synthesisable SystemVerilog (top module
``viepipe_hdc`` in ``rtl/``) on the 2 MHz stage clock. Every register changes on the
rising edge of ``clk``. Reset is asserted asynchronously and released through a
two-flop synchroniser, so the logic leaves reset on the second rising edge after
``rst_n`` rises. In calibration the logic drives ``cal`` and ``t`` and its estimator
freezes two trim words. In normal mode the correction uses only the words on ``alpha1``
and ``alpha3``, so the estimator stays idle in the field.

===========  =========  =====  ==============================================================
port         direction  width  meaning
===========  =========  =====  ==============================================================
clk          in         1      stage clock, 2 MHz
rst_n        in         1      reset, active low
cal_start    in         1      pulse: start a calibration of 2^18 samples
cal          out        1      to the stage: calibration mode
t            out        3      to the stage: t1..t3 for the coming cycle (1 is +1), registered
cal_done     out        1      alpha1_est and alpha3_est are frozen and valid
alpha1_est   out        18     estimated alpha1 word
alpha3_est   out        16     estimated alpha3 word
alpha1       in         18     alpha1 word used by the correction
alpha3       in         16     alpha3 word used by the correction
d1           in         8      flash9 thermometer code of the sample whose residue is on r
r            in         14     residue word from the back end, two's complement
dout         out        10     corrected output code
dout_valid   out        1      dout holds a normal-mode conversion
===========  =========  =====  ==============================================================

Trim words
~~~~~~~~~~

The residue word r is the back end's reading of the amplifier output, 1.2 V/2^14 a
step, so one DAC unit (delta/4 at the stage input) is 2048 steps at the nominal gain of
4. With u the residue in DAC units at the stage input, the stage gives
r = alpha1 u + alpha3 u^3.

======  ===================================  ================================  ===============
word    format                               meaning                           nominal
======  ===================================  ================================  ===============
alpha1  unsigned, 18 bits, 6 fractional      residue steps per DAC unit        131072 (2048.0)
alpha3  two's complement, 16 bits, 6 frac.   residue steps per DAC unit cubed  0
======  ===================================  ================================  ===============

The output is ``dout = 128 p + 32 u``, rounded half up and clipped to 0..1023, with p the
number of d1 bits set, ``u = v - (alpha3/alpha1) v^3`` and ``v = r/alpha1``. With the
nominal words the correction is off and the output is ``128 p + r/64`` exactly. The
correction supports alpha1 from 1024 to 4096 (words below 2^16 are taken as 1024) and
abs(alpha3/alpha1) up to about 1/32. Inside that range dout is within one code of the
real-number result. For the word pairs of the run that gave the share (10^6 random
samples a word pair in Verilator against the real-number correction), at most 0.14% of
samples are one code off, and near the ends of the range the share is larger.

Calibration and trim
~~~~~~~~~~~~~~~~~~~~

The host pulses ``cal_start`` (at least two cycles after reset), and ``cal`` then stays
high for 2^18 cycles while ``t`` steps through the sequences. Each aligned block of 8
cycles holds every pattern of t1..t3 once, in an order chosen by a 16-bit LFSR, so the
sequences have no cross-moments and offset and even orders cancel exactly. The residue
of the pattern driven in cycle k must arrive on ``r`` in cycle k + 3 (parameter
``LATENCY``). The estimator accumulates r (7 t1 t2 t3 - 2 S) and -r t1 t2 t3, which gives

    alpha3 = -sum(r t1 t2 t3) / (6 N)
    alpha1 = -sum(r (t1 + t2 + t3)) / (3 N) - 7 alpha3

with N = 2^18, rounded half up to 6 fractional bits and saturated to their formats.
``cal_done`` rises 2^18 + 29 cycles after the ``cal_start`` edge (131 ms at 2 MS/s),
and the words hold until the next ``cal_start``. Reset clears them. Outside calibration
``cal`` is low and ``t`` is 0.

Production test calibrates each part once at 27 C and 1.2 V, reads ``alpha1_est`` and
``alpha3_est`` when ``cal_done`` is high, and stores them in the microcontroller's
non-volatile memory. At every power-up the firmware drives the stored words on
``alpha1`` and ``alpha3`` and leaves ``cal_start`` low. The logic computes a reciprocal
and a cubic factor from the words sequentially, and ``dout_valid`` rises 115 cycles
after reset or after a change of the words. ``dout_valid`` is low during calibration.
``logic_bench`` runs this sequence (calibrate, reset, load the saved words, convert with
the estimator idle).

==========================================  =========================================
path                                        delay
==========================================  =========================================
d1 and r registered to dout                 one clock cycle
pattern on t to its residue on r            3 cycles (LATENCY)
cal_start to cal_done                       2^18 + 29 cycles
new trim words or reset to dout_valid       115 cycles
==========================================  =========================================

Start-up of the benches
-----------------------

Every transient starts from power-up with every node at zero. In the whole-stage benches
the supply ramps over 200 ns, the clock follows the supply and is held high (phi1) for
1 us, and four cycles are left unscored. The references come from outside the stage and
are up before it on their own decoupling, because their 10 Ohm and 100 nF settle in about
5 us. No source, initial condition or shunt resistor from the bench helps the stage: the
bias starts itself, and the common-mode loop starts from whatever charge power-up leaves
on its sense node. The block benches of the residue amplifier do the same with a 200 ns
ramp and ten settling cycles. The benches held in phi2 (``ra_loop``, ``ra_noise``,
``ra_op``) need a DC operating point, so their sense node is held by a 100 MOhm path to
the level that the refresh imposes (sense node minus vr equal to output common mode minus
vcm).

Results
-------

.. |sim| replace:: ``signoff sim signoff/viepipe.toml``

Whole stage, ``stage1`` bench (from power-up, four unscored cycles, 12 normal cycles of
a -1 dBFS sine at 5/12 of the sample rate, then 4 calibration cycles with S = -3, -1,
+1, +3), with the extracted ``ra`` (second revision), from the clean-clone ``.ci/run``
of commit b9c4e40. The other cells are schematics with estimated wire loads, including
those of the nets that run across the arrays (0.2 fF/um, from the drawn ``ra``'s
extracted tracks), and the stage-2 stand-in is clocked by the stage's own phi2e and
phi1.

=================================  =====  =====  =========  =====  ========  =================
figure                             tt     slow   slow_cold  fast   fast_hot  row              
=================================  =====  =====  =========  =====  ========  =================
conversion error, worst (LSB6)     0.766  0.772  0.772      0.763  0.575     <= 0.75 (tt), 1.0
conversion error, calibration      0.000  0.000  0.000      0.000  0.000                      
conversion error, rms (LSB6)       0.460  0.405  0.494      0.336  0.346                      
power, supply and references (mW)  0.367  0.377  0.201      0.365  0.521     <= 0.8 mW (tt)   
=================================  =====  =====  =========  =====  ========  =================

LSB6 is the back-end step referred to the input, delta/8 = 18.75 mV, and ideal
quantisation gives 0.5. A residue gain error of 2% moves the conversion error by less
than a step, so on transistors only the agreement row guards the residue's accuracy.

The row at tt is missed by 0.016 LSB6 (``signoff/pending``). Its worst samples, at
-+529.7 mV, leave a residue of 273.95 mV, 11.45 mV above the nominal flash17 threshold,
and the comparator trips there to a few microvolts. With the first pair CMFB, whose
output common mode sat 7 mV higher, the same residue gave the upper code and 0.574
LSB6; the first amplifier passed with a residue of 274.91 mV. The residue at the extreme
DAC codes is about 1% below the model in both amplifiers, and the flash17 thresholds at
the range edge sit about 4% above nominal in the whole stage. The outer flash17
thresholds also move with the difference between the residue's common mode and the
ladder's, by more than 2 mV for each millivolt at fast_hot (``cmp_offset17`` with its
input common mode moved by 20 mV).

The whole stage was also run with the schematic of the second ``ra`` at tt, before the
share cascode of its common-mode feedback (|sim| ``stage1 --corner tt --schematic`` on
the schematics of commit 4e0933c): 0.765 LSB6, 0.368 mW and 0.034% of agreement.

Records of the whole stage with the second ``ra`` extracted (``benches/records.toml``,
commit 2b46f70, the same stage and cells as the CI run):

==========================================================  =================  ============
record                                                      conversion (LSB6)  row
==========================================================  =================  ============
power-up: supply and references ramped from zero over       0.772 slow_cold,   <= 1.0
10 us, clock and sine running, every sample from 20 us      0.575 fast_hot
(``make powerup``, 8 samples)
supply stepped down by 10% over 1 us and back 3 us later    0.766 tt,          <= 1.0
while the stage converts (``make supply``, 16 samples)      0.767 fast_hot
==========================================================  =================  ============

Through the supply step the output common mode at the phi2e falls stays within 18 mV of
its level before the step at tt and 16 mV at fast_hot; the first amplifier moved it by
about twice the step and converted five of fourteen samples wrong (review finding C10).

Residue amplifier (second revision) at every corner. Extracted figures (X) come from the
clean-clone ``.ci/run`` of commit b9c4e40, schematic figures (S) from |sim|
``ra_loop ra_startup ra_linearity ra_noise ra_op ra_cm_startup ra_supply_step --schematic``
at the five corners on the same sources (commit b9c4e40; ``ra_startup`` again on its
own, after a first try timed out on a loaded machine). The gain drift is the model
bench's (`Model, calibration and agreement`_). The fixed share of the CMFB was centred
for the drawn layout, so on the schematic the output common mode sits 3 to 11 mV below
vcm and ``ra_cm_startup`` has a figure only at fast_hot.

=====================================  ======  ======  =========  ======  ========  =============
figure (S schematic, X extracted)      tt      slow    slow_cold  fast    fast_hot  row (target)
=====================================  ======  ======  =========  ======  ========  =============
phase margin, differential (deg) S     83.4    83.4    87.3       83.3    80.4      >= 60
phase margin, differential (deg) X     80.9    81.0    85.1       80.7    77.7
phase margin, common mode (deg) S      83.4    85.0    90.3       81.4    77.7      >= 60
phase margin, common mode (deg) X      74.8    76.2    79.5       73.3    68.7
loop crossover (MHz) S                 10.3    8.4     7.2        12.4    12.9
loop crossover (MHz) X                 10.0    8.2     7.1        12.1    12.5
DC loop gain (dB) S                    60.2    54.4    63.0       63.2    53.2      (55)
DC loop gain (dB) X                    60.3    54.4    63.1       63.4    53.5
start-up, 1 us ramp (us) S             0.74    1.41    0.72       0.35    1.20      <= 10
start-up, 1 us ramp (us) X             0.69    1.43    0.69       0.27    1.02
start-up, 1 ms ramp (us) S             0.00    0.00    0.00       0.00    0.00      <= 10
start-up, 1 ms ramp (us) X             0.00    0.00    0.00       0.00    0.00
bias current (uA) S                    4.63    5.45    2.72       4.02    7.46      >= 1
bias current (uA) X                    4.63    5.45    2.72       4.02    7.46
departure from the fit (uV) S          0.3     25.4    121.0      0.0     1.6       <= 600 (100)
departure from the fit (uV) X          3.4     45.3    124.8      0.8     3.5
closed-loop gain S                     4.0044  4.0013  4.0107     4.0046  3.9993
closed-loop gain X                     3.9943  3.9922  4.0041     3.9934  3.9882
output CM error, end of phi2 (mV) S    7.8     5.3     10.5       9.2     4.1       (5)
output CM error, end of phi2 (mV) X    2.8     3.7     4.8        4.2     3.3
noise, input-referred (uV rms) S       108     118     95         100     129       (90 at 105 C)
noise, input-referred (uV rms) X       107     117     94         99      128
smallest saturation margin (mV) S      64.4    9.5     49.4       53.0    17.8      >= 50
smallest saturation margin (mV) X      63.5    9.5     49.2       53.0    17.8
CM start-up, 1 us ramp (cycles) S      none    none    none       none    6         <= 10
CM start-up, 1 us ramp (cycles) X      5       7       none       4       6
CM error, end of that run (mV) S       -7.2    -5.5    -10.6      -8.7    -3.2
CM error, end of that run (mV) X       -1.5    -2.5    -7.5       -3.9    1.9
CM error, supply step (mV) S           15.5    15.3    22.2       17.3    10.2      <= 60
CM error, supply step (mV) X           15.2    14.3    26.0       16.7    11.8
=====================================  ======  ======  =========  ======  ========  =============

The loop gain of the CMFB is taken in phi2, where the refresh capacitors are
disconnected from the sense node. The start-up time of 0 means that the bias current
was already within 5% of its final value when the supply reached 90%. The noise is an
estimate from ``.noise`` of ``ra`` held in phi2 with the Cs and DAC plates through their
switches, integrated from one over the model's record length (488 Hz) and referred to
the stage input with the closed-loop gain measured in the same run, because ngspice has
no periodic noise analysis. The saturation margin is the smallest Vds - Vdsat of the OTA
and CMFB devices other than switches, at zero residue in phi2; ``ra_op`` names the
device (the PMOS cascode at slow, the input pair at slow_cold, the NMOS cascode at
fast_hot). The extracted layout loses 6 to 10 degrees of common-mode margin against
the schematic, mostly through the capacitance of the outputs, the refresh nodes and
the sense node.

The missed targets and project rows are in ``signoff/pending``: the saturation margin
at slow, slow_cold and fast_hot, the common-mode start at slow_cold (the loop starts in
about 6 cycles but settles 7.5 mV below vcm), the noise (90 uV at 105 C), the gain drift
at slow_cold and the departure from the fit at slow_cold (0.125 mV against a 0.1 mV
target).

.. image:: residue_transfer.png
   :alt: residue transfer of ra at tt and its departure from the gain-plus-cubic fit,
         schematic and extracted

.. image:: loop_gain.png
   :alt: differential and common-mode loop gain of ra at tt, schematic and extracted

The plots are drawn by ``doc/plots.py`` with ``make plots``, run on the sources of
commit b9c4e40: |sim| ``ra_linearity`` and ``ra_loop`` at tt on the schematic of ``ra``
and on its extracted netlist, and the model at tt and fast_hot on the extracted ``ra``.
``make plots`` draws them and the layout picture again.

Comparators, schematic with the kit's mismatch models:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - offset sigma, outermost flash9 comparator (b1)
     - 5.5 mV
     - |sim| ``cmp_offset``, 30 samples at tt (CI)
   * - offset sigma, centre flash9 comparator (b4)
     - 5.4 mV
     - same run
   * - offset sigma, outermost flash17 comparator (e1)
     - 5.6 mV
     - ``cmp_offset17`` in ``benches/records.toml``, 30 samples at tt
   * - offset sigma, centre flash17 comparator (e8)
     - 5.3 mV
     - same run
   * - decision time at 1 mV overdrive
     - 3.42 ns
     - ``make decision`` (``cmp_decision`` at slow_cold)
   * - decision time at 10 uV overdrive
     - 4.84 ns
     - same run
   * - supply current of one comparator at 2 MS/s
     - 0.25 uA
     - same run

The offset row samples mismatch only. At ss and -40 C the far device of the outermost
flash9 comparator's pair is nearly off, so its threshold also moves systematically at
cold. The flash's redundancy takes such a shift, and the whole-stage runs at slow_cold
include it.

Model, calibration and agreement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's figures come from the ``model`` bench in the clean-clone ``.ci/run`` of commit
b9c4e40, with ``ra`` extracted and the other cells' capacitors from their
schematics (`Model`_ says what it contains). SNDR is taken with the trim words of the
corner's process from ``make trim`` (`Trim procedure`_) and again with the correction
off, with the locked seed and over 20 further fixed seeds. The noise figures are
estimates from ``.noise`` and from the netlist's capacitors, stage 2's own kT/C on its
0.75 pF included.

=========================================  =======  =======  =========  =======  ========  ==================
figure (model)                             tt       slow     slow_cold  fast     fast_hot  row (target)
=========================================  =======  =======  =========  =======  ========  ==================
SNDR after trim (dB)                       59.98    59.83    59.31      60.10    59.81     >= 58 (stretch 60)
SNDR over 20 seeds, mean (dB)              60.12    60.02    59.25      60.18    59.96
SNDR over 20 seeds, worst (dB)             59.99    59.89    58.93      60.06    59.83
SNDR over 20 seeds, standard deviation     0.082    0.078    0.131      0.074    0.082
SNDR with the correction off (dB)          59.78    59.55    59.98      59.86    59.02     printed
calibration error at x = +-delta/2 (LSB)   0.055    0.055    0.055      0.054    0.054     <= 0.1
fifth-order bias, predicted (LSB)          0.0000   0.0000   0.0000     0.0000   0.0000
alpha1 drift from 27 C, 1.2 V (%)          0        -0.071   +0.333     +0.033   -0.096    (0.1)
alpha3 drift (steps per unit cubed)        0        +0.026   -0.243     +0.001   -0.024
bench's own trim words against the table   equal    equal    equal      equal    equal
amplifier noise, input-referred (uV)       107.0    117.3    93.7       98.9     127.8     (90 at 105 C)
kT/C noise, input-referred (uV)            96.8     108.6    85.3       85.3     108.6     (108 at 105 C)
stage 2's kT/C, input-referred (uV)        26.3     29.6     23.1       23.2     29.6      (29 at 105 C)
total noise, input-referred (uV)           146.7    162.6    128.8      132.6    170.3
=========================================  =======  =======  =========  =======  ========  ==================

The calibration error (0.055 LSB) comes mostly from the mismatch of the six sequence
units, which the estimator takes for gain. The second amplifier's loop gain of 53 to
63 dB holds the alpha1 drift within 0.1% from the trim condition at every corner but
slow_cold, where the model's transfer, taken from the block transfer bench, is 0.33%
above its value at 27 C and 1.2 V. That drift has not been shown on the whole stage, so
the model's lower trimmed SNDR there (0.67 dB below the untrimmed one) is not a figure
of the circuit; the cause of the bench's drift is not found (``signoff/pending``). At
fast_hot the trimmed SNDR is 0.8 dB above the untrimmed one and the noise (128 uV) sets
the figure. The stretch of 60 dB is met at fast only. With the locked seed below most
of the 20 others, the seed spread says more about where the design lies than the locked
figure.

.. image:: correction.png
   :alt: error of the corrected residue against the amplifier input, tt and fast_hot,
         trimmed and with the correction off

.. image:: spectrum.png
   :alt: output spectrum of the model at -1 dBFS near Nyquist, tt and fast_hot, trimmed
         and with the correction off

The plots come from the model runs of tt and fast_hot above (``doc/plots.py --model``):
the residue word of the fitted transfer without noise, corrected with the trim words and
with the correction off, and the 4096-sample record's spectrum. The shaded band is the
residue range of normal mode.

Agreement with the transistors, from the ``stage1`` bench of the same clean-clone run
(12 normal and 4 calibration samples of the whole stage, residue RMS difference
input-referred, as a share of full scale):

=============================  ======  ======  =========  ======  ========  ======
figure                         tt      slow    slow_cold  fast    fast_hot  row
=============================  ======  ======  =========  ======  ========  ======
model against transistors (%)  0.0373  0.0729  0.1108     0.0158  0.0211    <= 0.1
sampling lag (ps)              725     902     1487       736     644
=============================  ======  ======  =========  ======  ========  ======

The row is missed at slow_cold, where the sampling lag has grown from 583 to 1487 ps:
the summing nodes now reset to the replica input common mode, 0.47 V there instead of
0.21 V, so their NMOS reset switches have less gate drive (``signoff/pending``).

After the stage, the bench simulates the transfer of ``ra`` at the same corner (the
model bench's 13-level deck) and fits it to fifth order. The model, with offsets,
mismatch and noise off, takes each sample's committed flash9 code, sequence bits and
phi1e instant from the run, and the input one sampling lag before that instant. The lag
comes from the same run: just ahead of each instant the summing node holds
Ctot vsum - Cs vbot, so the input it takes is vbot - (Ctot/Cs) vsum, differential, and
the lag is the least-squares delay of that voltage behind the source (Ctot/Cs = 2.39
from the netlist). With the bottom plates alone the lag was about 300 ps and the row
missed at fast_hot (see the design notes). A lag fitted to the residues themselves would
be 15 to 20% longer again, whose cause was not found, so the figures above carry that
part.

Correction logic (`Correction logic`_), from the clean-clone ``.ci/run`` of commit b9c4e40:

====================================  ===================  ===========
figure                                value                row
====================================  ===================  ===========
logic bench failures                  0                    0
unknown outputs after reset (Icarus)  0                    0
route violations                      0                    0
setup slack, slow (ns)                389.22               >= 0
hold slack, slow (ns)                 0.273                >= 0
setup slack, fast (ns)                395.58               >= 0
hold slack, fast (ns)                 0.114                >= 0
standard cells                        10963
cell area (um2)                       124617
power at 2 MHz, typical (uW)          106
====================================  ===================  ===========

The flow runs the kit's stock OpenROAD scripts from synthesis to the final layout with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, and times the routed
layout with the flow's extracted parasitics and a 5% derate, one corner at a time. The
power comes from ``report_power`` at the typical corner with 0.1 transitions a clock
period assumed on every net, not from a simulated activity. It is not part of the
stage's power row, which covers the transistors.

The logic bench checks, in Verilator: all 32768 aligned blocks of 8 hold every pattern
once; a noise-free linear residue gives alpha3 = 0 and alpha1 exact; three cubic
residues and one with an offset and a second order give their exact words; the
estimator's rounding and clamps; the model's cases at tt and fast_hot give edge errors of
0.054 and 0.057 LSB; calibrate, reset, load the saved words and convert (400 codes, none
off); 20000 random samples for each of three word pairs within one code of the
real-number correction; and the correction off equal to 128 p + r/64.

Model
-----

``viepipe/model.py`` converts sample by sample with parameters that the ``model`` bench
takes at each corner from block simulations in the same run:

==============================  ==========================================================
effect                          source of its parameters
==============================  ==========================================================
bottom-plate sampling, kT/C     differential input-referred variance 2 kT (1/Cs + Csum/Cs^2),
                                Csum = Cs + Cdac + Cf + Cp being the summing node that phi1e
                                resets. Cs, the DAC unit and Cf are the cap_cmim devices of
                                ``sample_caps``, ``dac_unit`` and ``ra`` in the simulated
                                netlist, with the kit's area and edge terms (1.5 fF/um2 and
                                0.04 fF/um, cmim_core of the kit's model card). Cp is their
                                wire loads on the summing node plus the 300 fF wiring
                                estimate of the ra benches.
flash9                          thresholds at +-75, +-225, +-375 and +-525 mV with 10 mV rms
                                offsets (the specification's limit), seed 1
DAC                             32 units a side, segmented as drawn, each with a mismatch of
                                1%/sqrt(area in um2) (0.13% for the 61.6 um2 unit); Cs has
                                its own draw, and the amplifier input is
                                x = (Cs/Cdac) vin - V_DAC
residue amplifier               fifth-order polynomial fitted to the transfer of the extracted
                                ``ra`` at 2 MS/s (13 levels over +-0.75 delta), at the corner
                                and at 27 C, 1.2 V of the same process
amplifier noise                 Gaussian, input-referred, from ``.noise`` of ``ra`` held in
                                phi2 (an estimate, since ngspice has no periodic noise
                                analysis)
back end                        flash17 with 10 mV rms offsets and ideal stages beyond it,
                                giving the 14-bit residue word
correction and recombination    the RTL in Verilator, bit for bit
==============================  ==========================================================

SNDR is taken at -1 dBFS from a coherent record of 4096 samples at fin = 2039/4096 fs
(998 kHz), once with the trim words of the corner's process and once with the
correction off. The calibration error is that of the model's own 2^18-sample calibration
through the estimator at 27 C and 1.2 V, against the least-squares gain-plus-cubic fit
of the transistor transfer over +-0.75 delta at the same condition, at the residue edge
(x = +-delta/2). The calibration noise uses seed 7.

Trim procedure
~~~~~~~~~~~~~~

``make trim`` simulates the extracted ``ra`` through signoff at 27 C and 1.2 V on tt, ss
(wcs passives) and ff (bcs passives), fits the model, takes the eight calibration levels
from it (input at zero, DAC at mid code, the six sequence units with their mismatch),
adds the amplifier and kT/C noise and runs 2^18 calibration samples through the
estimator in Verilator. It writes the frozen words into ``doc/trim_words.csv``, which
this table shows. The ``model`` bench converts each corner with the words of its own
process (tt for tt, ss for slow and slow_cold, ff for fast and fast_hot), and prints the
difference between its own calibration's words and the table's, which is 0 while the
table is current.

.. include:: trim_words.rst

Layout of the residue amplifier
-------------------------------

.. image:: ra_layout.png
   :alt: layout of ra

``layout/ra.tcl`` draws ``ra`` (OTA, CMFB, bias, summing-node and output resets, the
two Cf and the CMFB capacitors) with the kit's Magic device generators, and places and
wires them by hand in five device rows with metal3 channels between them. The input
pair is a common centroid (ABBAABBA) between dummies in its own n-well. The CMFB pair
(XMC and XMR) is interdigitated in a well tied to its common source, with XMD and its
match XMDR side by side, and the replica devices of the bias (XM12 and the share
cascode XMSC) sit in wells of their own tied to their sources. The rhigh resistors of
the bias are drawn by Magic without their nSD and EXTBlock layers, which
``layout/extblock.py`` adds in KLayout. The load,
mirror and cascode pairs, the two Cf, the Miller capacitors and the CMFB capacitors and
switches are mirrored about the differential axis. The summing-node tracks lie between
the vss and vicm tracks, five tracks from phi1e. The nmos switches of the CMFB and the
two equalisers take their gates down to the channel below them, where the clocks run
behind a ground track, so that no clock stub rises beside a refresh or sense node; the
sense node's track lies between otap and otan.

=================================  ==========================================
figure                             value (``signoff run signoff/ra.toml``, CI of e2f9eb4)
=================================  ==========================================
size                               230.9 x 132.4 um (30573 um2)
DRC, KLayout deck of the kit       0 errors
LVS against the xschem netlist     match, 95 devices
wiring capacitance                 1511 fF
summing nodes                      about 60 fF each, 23 fF of it between them
=================================  ==========================================

Extracted, ``ra`` keeps its phase margins, its linearity and its output common mode
(table above), and the whole stage converts with it at every corner. The first drawn
version held the output common mode 36 mV above vcm at tt (49 mV at fast) and the whole
stage missed the conversion rows with it (1.047 LSB6 at tt): each nmos clock of the
CMFB coupled about 1.2 fF onto a refresh node through its gate stub, which rose beside
the drain stub, and the pmos clocks did not cancel it. The cause and the fix are in the
design notes (Extracted common mode far from vcm).

Crossings
---------

``make crossings`` ran every block's shortest benches once at ss with bcs passives
(-40 C, 1.08 V) and at ff with wcs passives (105 C, 1.08 V), on commit c62dbc4: ``ra``
extracted, the other blocks on their schematics.

==========================  ==========================  ==========================
figure                      ss, bcs, -40 C              ff, wcs, 105 C
==========================  ==========================  ==========================
phase margin, diff. / CM    78.5 / 68.4 deg             76.6 / 67.5 deg
DC loop gain                56.7 dB                     45.0 dB
start-up, 1 us ramp         0.10 us                     0.07 us
bias current                3.49 uA                     6.10 uA
departure from the fit      0.017 mV                    0.005 mV
gain drift from 27 C, 1.2V  +0.11%                      -0.40%
output common-mode error    3.7 mV                      6.2 mV
comparator trip points      +0.47 / -0.47 mV            +0.16 / -0.78 mV
decision at 1 mV            3.42 ns                     3.33 ns
bootstrap sampling error    0.10 mV                     0.06 mV
DAC                         d1 errors 0, plate settled  d1 errors 0, plate settled
==========================  ==========================  ==========================

Every block met its rows at both crossings. The DAC bench at ss with bcs passives had
stopped in its transient operating point in the first run of the crossings (gmin and
source stepping failed on the keeper loops of the decoder's latches); it now starts
each latch in the state its inputs give at t = 0 by initial condition, as the
whole-stage benches do with the comparators' latches.

Mismatch
--------

The command of ``make mismatch`` (``signoff sim benches/records.toml ra_linearity stage1
--corner tt``, run by hand with ``-j 5``) ran once with the kit's mismatch models and
fixed seeds at tt, on the extracted ``ra`` of commit c62dbc4 and the other cells'
schematics: ``ra_linearity`` with 10 samples and ``stage1`` with 3 samples. A first run of the ten had samples 9 and
10 stopped at their time-out while a clean-clone CI run shared the cores; the ten were
run again alone, and samples 1 to 8 gave the same figures both times.

``a2_rel`` is the second-order coefficient of a fifth-order fit over the first-order
one, a2/a1 in 1/V of amplifier input: the even order that a gain-plus-cubic correction
leaves. At the edge of the amplifier input (0.1125 V) the largest, -7.4e-5 /V, is
0.9 uV referred to the input, three orders below the 10-bit LSB.

======  =============================  ===========  =========  ===============
sample  departure from the fit (uV)    a2_rel (/V)  gain       CM error (mV)
======  =============================  ===========  =========  ===============
none    0.89                           -1.4e-5      3.99111    5.8
1       1.97                           -7.4e-5      3.99130    9.4
2       0.54                           -5.3e-5      3.98933    6.2
3       0.78                           -6.4e-5      3.98996    4.5
4       0.77                           -3.4e-5      3.99385    6.3
5       0.99                           -6.8e-5      3.98996    10.5
6       0.70                           -5.9e-5      3.99109    11.0
7       1.08                           -4.8e-5      3.99139    5.7
8       0.49                           -4.3e-5      3.99201    0.8
9       0.43                           -4.3e-5      3.99326    12.1
10      0.73                           -3.5e-5      3.99405    6.9
======  =============================  ===========  =========  ===============

The row (departure from the fit at most 0.6 mV) is met in every sample, worst 2.0 uV.
The closed-loop gain spreads by 0.04% (sigma 0.0016), which the trim takes out; the
output common-mode error spreads from 0.8 to 12.1 mV.

Whole stage with mismatch (``stage1``, 3 samples at tt, from the same run):

======  =======================  ==========  ==========
sample  conversion error (LSB6)  rms (LSB6)  power (mW)
======  =======================  ==========  ==========
none    0.572                    0.336       0.236
1       0.622                    0.369       0.247
2       0.766                    0.412       0.253
3       0.622                    0.365       0.233
======  =======================  ==========  ==========

Every sample met the conversion row (1.0 LSB6), and the calibration cycles read exact in
all three.

Records for the design review
-----------------------------

These runs are make targets outside CI (``benches/records.toml``). Each was run once on
the schematic.

R1, sequence edges against the residue (``make race``)
   stage1 at tt in calibration, every sequence bit toggling each cycle (S = -3, +3,
   -3, +3, -1, +1), with the bit edges at clk rise + 0, 1 and 3 ns. In all three runs
   the residue at the phi2e fall was within 0.1 uV of its level 2.5 ns earlier, and
   every d2 code was the expected one (conversion error 0 in all six cycles). This run
   predates the CMFB redesign and the new start of the benches.

R4, stage-2 load on the loop (``signoff sim benches/records.toml ra_loop --at standin=0``)
   Before the CMFB redesign, the stand-in cost 8 degrees of differential and about 8
   degrees of common-mode margin at tt and slow.

R5 and R17, ordering of offsets (``cmp_offset`` and ``cmp_offset17``, 30 samples at tt)
   Outermost flash17 5.6 mV and centre flash17 5.3 mV (with the gate resistors),
   outermost flash9 and centre flash9 in the table above.

R7 and C7, run time (``make timing`` and ``make test``)
   Two whole-stage cycles at slow_cold took 173 s of ngspice analysis before the
   redesign. ``make test`` prints the wall and CPU minutes of every bench and corner of a
   ``signoff run`` after it (``make times``). The clean-clone run of commit fde0574 took
   84 minutes and about 600 core-minutes, with a separate agreement bench. The
   clean-clone run of commit d2682a4, with the stage simulated once a corner and the
   first amplifier, took 29.3 minutes on 8 cores and 175.5 core-minutes in all; the
   same code on a slower host (commit fe02045) took 33.6 minutes and 200.2
   core-minutes. The clean-clone run of commit b9c4e40, with the second amplifier,
   every transient started from power-up and the benches ``ra_op``,
   ``ra_cm_startup`` and ``ra_supply_step`` added, took 54.0 minutes and about 329
   core-minutes (user 327.5 plus system 1.7, from the shell of ``.ci/run``), so both
   aims are missed and stand in the open items. Its bench runs, in CPU minutes:
   ``stage1`` 20.4 to 22.5 a corner, each with the transfer of ``ra`` and its 10
   settling cycles; ``ra_linearity`` 8.6 to 10.1 (41 cycles from power-up); the model
   5.8 at tt and 11.1 to 12.2 elsewhere; the logic flow 16.5 (9.8 minutes of wall
   time); the planted sample-capacitor fault 49.6, nearly all the model bench rerun;
   ``ra_cm_startup`` 1.8 to 2.4; ``ra_supply_step`` 2.5 to 3.7; ``ra_startup`` 2.0 to
   2.2. The wall time of each single-threaded bench was within 0.1 minutes of its CPU
   time, and every time-out is at least twice the bench's time.

R8, undecided flash9 comparator (``make decision``, ``make metastable``)
   At slow_cold one comparator decides 1 mV of overdrive in 3.42 ns and 10 uV in
   4.84 ns. At 1 uV it decided the wrong way, which shows a residual offset of about a
   microvolt rather than a time. stage1 at slow_cold with the input held at 75 mV, the
   threshold of b5, converted four samples with no error. A case in which b5 was still
   undecided at phi2 was not produced by this run.
