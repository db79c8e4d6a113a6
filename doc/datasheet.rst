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

STAGE1_TABLE

Residue amplifier, schematic, |sim| ``ra_loop``, ``ra_startup`` and ``ra_linearity``
at every corner:

====================================  ======  ======  =========  ======  ===========
figure                                tt      slow    slow_cold  fast    row
====================================  ======  ======  =========  ======  ===========
phase margin, differential (deg)      78.8    79.3    83.4       79.0    >= 60
phase margin, common mode (deg)       66.9    68.5    65.3       66.6    >= 60
loop crossover (MHz)                  10.1    8.3     6.7        11.7
DC loop gain (dB)                     58.6    56.0    57.9       58.4
start-up, 1 us ramp (us)              0.14    0.77    0.27       0.12    <= 10
start-up, 1 ms ramp (us)              0       0       0          0       <= 10
bias current (uA)                     4.73    5.65    2.67       4.09    >= 1
departure from gain + cubic (uV)      1.3     11.9    120.6      2.5     <= 600
a5/a1 (1/V^4)                         -0.14   1.24    20.4       -0.24
predicted calibration bias (LSB)      -0.0002 0.0016  0.026      -0.0003
closed-loop gain                      4.0038  4.0028  4.0038     4.0027
====================================  ======  ======  =========  ======  ===========

A start-up time of 0 means that the bias current was already within 5% of its final
value when the supply reached 90%. The design target of 0.1 mV departure at every
corner is missed at slow_cold (121 uV), although the row holds with margin.

With the stage-2 stand-in taken out (|sim| with ``benches/records.toml``,
``ra_loop --at standin=0``) the differential margin is 86.9 degrees at tt and 86.7 at
slow, and the common-mode margin 75.0 and 75.6, so stage 2's load costs about 8 and 9
degrees.

Comparators, schematic with the kit's mismatch models:

=================================================  ==========  ==================
figure                                             value       run
=================================================  ==========  ==================
offset sigma, outermost flash9 comparator (b1)     6.9 mV      |sim| ``cmp_offset --corner tt``, 30 samples
offset sigma, centre flash9 comparator (b4)        5.2 mV      same run
offset sigma, outermost flash17 comparator (e1)    7.4 mV      ``cmp_offset17``, 30 samples, before the gate resistors
decision time, 1 mV overdrive, slow_cold           3.42 ns     ``cmp_decision --corner slow_cold``
decision time, 10 uV overdrive, slow_cold          4.84 ns     same run
1 uV overdrive, slow_cold                          decided the wrong way (a residual offset of about a microvolt)
supply current of one comparator at 2 MS/s, slow_cold  0.25 uA  same run
=================================================  ==========  ==================

The flash17 figure was taken before the 50 kOhm gate resistors went in and has not
been run again.

Records for the design review
-----------------------------

RECORDS
