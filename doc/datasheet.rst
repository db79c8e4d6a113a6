viepipe stage 1 datasheet
=========================

viepipe is the first stage of a 10-bit, 2 MS/s pipelined ADC on IHP SG13G2. A
bootstrapped NMOS switch samples the 1.2 Vpp differential input onto 3 pF a side,
a 9-level flash of StrongARM comparators decides on the live input at the same
instant, and a 33-level cap_cmim DAC subtracts its code from the sampled charge. A
two-stage Miller OTA with switched-capacitor CMFB amplifies the residue by 4 onto
0.75 pF feedback capacitors, and a 17-level flash of the same comparator digitises it.
Every figure here comes from the schematic netlists (xschem, kit models, estimated
wire loads) simulated in ngspice through ``signoff sim``. Nothing has been drawn or
extracted yet, and the model and the logic are not built.

Corners
-------

=========  =======  ======  =====  =========
corner     process  supply  temp   passives
=========  =======  ======  =====  =========
tt         tt       1.2 V   27 C   typical
slow       ss       1.08 V  105 C  wcs
slow_cold  ss       1.08 V  -40 C  wcs
fast       ff       1.32 V  -40 C  bcs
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
==================  =========  ====================================================

The stage converts as ``vin = (4 p + S - 16) delta/4 + (q - 8) delta/8`` with
delta = 150 mV, p the number of d1 bits set, q the number of d2 bits set and
S = t1 + t2 + t3 in calibration (0 in normal mode).

Results
-------

.. |sim| replace:: ``signoff sim signoff/viepipe.toml``

Whole stage, schematic, ``stage1`` bench (12 normal cycles of a -1 dBFS sine at
5/12 of the sample rate, then 4 calibration cycles with S = -3, -1, +1, +3):

======================================  ======  ======  =========  ======  ============
figure                                  tt      slow    slow_cold  fast    row
======================================  ======  ======  =========  ======  ============
conversion error, worst (LSB6)          0.53    1.07    0.77       n/r     <= 0.75 (tt)
                                                                           <= 1.0
conversion error, normal cycles (LSB6)  0.53    1.07    0.77       n/r  
conversion error, calibration (LSB6)    0       0       0          n/r
conversion error, rms (LSB6)            0.32    0.41    0.46       n/r
power, supply and references (mW)       0.230   0.228   0.129      n/r     <= 0.8 (tt)
======================================  ======  ======  =========  ======  ============

n/r: the fast run had not finished when this table was written (it runs in CI).
LSB6 is the back-end step referred to the input, delta/8 = 18.75 mV, and ideal
quantisation gives 0.5. The run is ``signoff sim signoff/viepipe.toml stage1 --corner
tt,slow,slow_cold,fast``. At slow one sample, 76 mV after a zero crossing of the
input, came out one flash17 code low (1.07 LSB6); the other fifteen were within
quantisation. At fast the operating point needs ngspice's transient start, because
gmin and source stepping fail there, which adds about 19 minutes to the run.

Residue amplifier, schematic, |sim| ``ra_loop``, ``ra_startup`` and ``ra_linearity``
at every corner:

====================================  =======  ======  =========  =======  ===========
figure                                tt       slow    slow_cold  fast     row
====================================  =======  ======  =========  =======  ===========
phase margin, differential (deg)      78.8     79.3    83.0       79.0     >= 60
phase margin, common mode (deg)       67.3     69.0    65.5       67.0     >= 60
loop crossover (MHz)                  10.0     8.3     6.7        11.7
DC loop gain (dB)                     58.7     56.0    58.0       58.4
start-up, 1 us ramp (us)              0.14     0.77    0.27       0.12     <= 10
start-up, 1 ms ramp (us)              0        0       0          0        <= 10
bias current (uA)                     4.73     5.65    2.67       4.09     >= 1
departure from gain + cubic (uV)      1.0      11.8    118.9      3.4      <= 600
a5/a1 (1/V^4)                         -0.11    1.07    19.5       -0.31
predicted calibration bias (LSB)      -0.0001  0.0014  0.025      -0.0004
closed-loop gain                      4.0036   4.0028  4.0048     4.0014
output common-mode error (mV)         -4.3     +10.3   -11.8      -6.9
====================================  =======  ======  =========  =======  ===========

A start-up time of 0 means that the bias current was already within 5% of its final
value when the supply reached 90%. The design target of 0.1 mV departure at every
corner is missed at slow_cold (119 uV), although the row holds with margin. The
output common-mode error is the steady state of the CMFB's refresh, taken from an
operating point of ``ra`` at each corner with the refresh relation imposed
(``ra_cm`` in ``benches/records.toml``).

With the stage-2 stand-in taken out (``signoff sim benches/records.toml ra_loop
--at standin=0``) the differential margin is 86.9 degrees at tt and 86.7 at slow, and
the common-mode margin 75.0 and 75.6, so stage 2's load costs about 8 degrees of
differential and 6 to 8 degrees of common-mode margin.

Comparators, schematic with the kit's mismatch models:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - offset sigma, outermost flash9 comparator (b1)
     - 6.9 mV
     - |sim| ``cmp_offset --corner tt``, 30 samples
   * - offset sigma, centre flash9 comparator (b4)
     - 5.2 mV
     - same run
   * - offset sigma, outermost flash17 comparator (e1)
     - 7.4 mV
     - ``cmp_offset17`` in ``benches/records.toml``, 30 samples at tt, before the gate resistors
   * - decision time at 1 mV overdrive
     - 3.42 ns
     - ``make decision`` (``cmp_decision`` at slow_cold)
   * - decision time at 10 uV overdrive
     - 4.84 ns
     - same run
   * - decision at 1 uV overdrive
     - the wrong way, a residual offset of about a microvolt
     - same run
   * - supply current of one comparator at 2 MS/s
     - 0.25 uA
     - same run

The flash17 figure was taken before the 50 kOhm gate resistors went in and has not
been run again.

Records for the design review
-----------------------------

These runs are make targets outside CI (``benches/records.toml``). Each was run once on
the schematic with the design as committed here.

R1, sequence edges against the residue (``make race``)
   stage1 at tt in calibration, every sequence bit toggling each cycle (S = -3, +3,
   -3, +3, -1, +1), with the bit edges at clk rise + 0, 1 and 3 ns. In all three runs
   the residue at the phi2e fall was within 0.1 uV of its level 2.5 ns earlier, and
   every d2 code was the expected one (conversion error 0 in all six cycles).

R4, stage-2 load on the loop (``signoff sim benches/records.toml ra_loop --at standin=0``)
   See the residue amplifier table: the stand-in costs 8 degrees of differential and
   about 8 degrees of common-mode margin at tt and slow, which leaves 79 and 67 to 69.

R5, ordering of offsets (``cmp_offset`` and ``cmp_offset17``, 30 samples at tt)
   Outermost flash17 7.4 mV (before the gate resistors), outermost flash9 6.9 mV,
   centre flash9 5.2 mV. The outer comparators are about 1.35 to 1.45 times the
   centre one, as the plan expected.

R7, run time (``make timing``)
   Two whole-stage cycles at slow_cold took 173 s of ngspice analysis (180 s elapsed)
   for 1104 time points. A whole ``stage1`` run is 17 sampling instants (one warm-up,
   12 normal, 4 calibration) and about 8.6 us of simulated time. The time of every
   bench and corner of a ``signoff run`` is printed after it by ``make test``.

R8, undecided flash9 comparator (``make decision``, ``make metastable``)
   At slow_cold one comparator decides 1 mV of overdrive in 3.42 ns and 10 uV in
   4.84 ns. At 1 uV it decided the wrong way, which shows a residual offset of about a
   microvolt rather than a time. stage1 at slow_cold with the input held at 75 mV, the
   threshold of b5, converted four samples with no error (b5 came out 1 each time, and
   the residue of -300 mV landed midway between two flash17 thresholds). A case in
   which b5 was still undecided at phi2 was not produced by this run.
