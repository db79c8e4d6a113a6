# viepipe

viepipe is the first stage of a 10-bit, 2 MS/s pipelined ADC for a microcontroller on IHP SG13G2. It samples a 1.2 Vpp differential input, resolves it with a 9-level flash, subtracts a 33-level capacitive DAC and amplifies the residue by 4 in a deliberately weak two-stage Miller OTA. A 17-level back-end flash digitises the residue. The amplifier's gain error and third-order distortion are measured once in a calibration mode (input held at zero inside the stage, three pseudo-random ±Δ/4 sequences added to the DAC code) and cancelled in logic with frozen trim words, after A. Panigada and I. Galton, "A 130mW 100MS/s Pipelined ADC with 69dB SNDR Enabled by Digital Harmonic Distortion Correction" (ISSCC 2009).

```
 vinp/vinn ──> bootstrap_switch x2 ──> sample_caps (Cs) ──┐
     │                                                    ├──> sump/sumn ──> ra (OTA, SC CMFB, bias, Cf) ──> resp/resn ──> flash17 ──> d2[15:0]
     └──> flash9 (8 strongarm, ref_ladder taps) ──> dac_decode ──> dac33 (2 x 32 dac_unit) ┘
                     │                  ^ cal, t1..t3
                     └──> d1[7:0]       clk ──> clockgen ──> phi1, phi1e, phi2, phi2e, c9, c17
```

Every analog block is on transistors: xschem schematics of the kit's devices with estimated wire loads (for `ra`, whose own were dropped for its layout, only on the nets that join it to the stage), simulated in ngspice at the five locked corners. The residue amplifier is also drawn in Magic (`layout/ra.tcl`), and every bench that includes it, the whole stage too, simulates its extracted netlist. The calibration and correction logic is SystemVerilog (`rtl/`), simulated in Verilator and Icarus and taken through the kit's stock OpenROAD flow, and a behavioural model in Python (`viepipe/model.py`) takes its parameters from block simulations at each corner and gives the SNDR and the calibration error. `doc/datasheet.rst` has the full tables and the runs that made them, `doc/design_review.rst` the review of the plan and `doc/design_notes.rst` the design failures met so far.

## Results

Every figure in the tables comes from the clean-clone run of `.ci/run` on commit d2682a4: `signoff run signoff/viepipe.toml` and `signoff run signoff/ra.toml`, both `SIGNOFF PASS` with all four planted faults caught. `ra` is simulated from its extracted netlist and the other cells from their schematics with estimated wire loads, including those of the nets that run across the arrays. The other records come from these runs:

| run | commit | what it gave |
|---|---|---|
| clean-clone `.ci/run` | d2682a4 | every row at the five corners; 29.3 minutes on 8 cores and 175.5 core-minutes in all (user plus system), each bench's wall and CPU minutes from `make times` |
| clean-clone `.ci/run` | 0cc467a, c78d8b2 | the same figures to the last digit, in 32.2 and 31.3 minutes with the logic flow on two threads |
| clean-clone `.ci/run` | fe02045 (documents only after d2682a4) | the same figures to the last digit, in 33.6 minutes and 200.2 core-minutes: every bench took about 13% more CPU for the same work, so the 30-minute aim is not held on every run (`signoff/pending`) |
| `make reference` (`stage1_reference` at tt) | 8e699c8, 32180f1 (the same stage deck and cells) | the references' largest source resistance and their decoupling (datasheet, Ports) |
| `make trim` | 75bbb8e | the trim words in `doc/trim_words.csv` |
| `make stage1` from a fresh clone, empty home folder | 32180f1 | the main job at tt: 0.5741 LSB6, 0.2396 mW, agreement 0.0329 % |
| clean-clone `.ci/run` | 9edd28a | the schematic figures of `ra` in the datasheet, before the wire estimates of the arrays |
| `make crossings`, `make mismatch` | c62dbc4 | crossings and mismatch records in the datasheet, before the wire estimates of the arrays |

| specification row | limit | netlist | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|---|
| whole-stage conversion error at tt (`conversion_typical`) | <= 0.75 LSB6 | extracted ra | 0.5741 |  |  |  |  |
| whole-stage conversion error (`conversion`) | <= 1.0 LSB6 | extracted ra | 0.5741 | 0.7714 | 0.7715 | 0.5315 | 0.7663 |
| power, supply and references (`power`, stretch 0.5) | <= 0.8 mW at tt | extracted ra | 0.2396 | 0.2365 | 0.1349 | 0.2423 | 0.3271 |
| residue amplifier phase margin (`ra_phase_margin`) | >= 60 deg | extracted | 76.4 | 76.9 | 80.0 | 76.5 | 74.1 |
| common-mode phase margin (`ra_cm_phase_margin`) | >= 60 deg | extracted | 66.8 | 69.7 | 70.3 | 66.4 | 68.0 |
| bias start-up, 1 us / 1 ms ramp (`ra_startup`) | <= 10 us | extracted, real flash17 load | 0.15 / 0.00 | 0.47 / 0.00 | 0.26 / 0.00 | 0.00 / 0.00 | 0.04 / 0.00 |
| bias current after start-up (`ra_bias_started`) | >= 1 uA | extracted | 4.73 | 5.65 | 2.67 | 4.09 | 7.98 |
| departure from gain + cubic fit, input-referred (`ra_linearity`) | <= 0.6 mV | extracted | 0.0009 | 0.0113 | 0.0160 | 0.0010 | 0.0067 |
| flash comparator offset sigma, outermost flash9, 30 samples (`comparator_offset`) | <= 10 mV | schematic | 5.5 |  |  |  |  |
| SNDR after trim, -1 dBFS near Nyquist (`sndr_trimmed`, stretch 60) | >= 58 dB | model, extracted ra | 59.78 | 59.62 | 59.84 | 59.93 | 58.91 |
| SNDR with the correction off (`sndr_untrimmed`, printed) |  | model, extracted ra | 59.32 | 59.20 | 59.95 | 59.10 | 57.11 |
| calibration error at the residue edge (`calibration`) | <= 0.1 LSB | model and logic in Verilator | 0.054 | 0.054 | 0.054 | 0.054 | 0.054 |
| model against transistors (`model_agreement`) | <= 0.1 % | model and the whole-stage run, extracted ra | 0.0329 | 0.0622 | 0.0595 | 0.0089 | 0.0194 |
| logic bench failures (`logic_bench`) | 0 | RTL in Verilator | 0 |  |  |  |  |
| unknown outputs after reset (`logic_reset`) | 0 | RTL in Icarus | 0 |  |  |  |  |
| route violations (`logic_route`) | 0 | OpenROAD flow | 0 |  |  |  |  |
| setup / hold slack at slow, 5% derate (`logic_setup_slow`, `logic_hold_slow`) | >= 0 ns | OpenROAD flow | 389.22 / 0.273 |  |  |  |  |
| setup / hold slack at fast, 5% derate (`logic_setup_fast`, `logic_hold_fast`) | >= 0 ns | OpenROAD flow | 395.58 / 0.114 |  |  |  |  |

Design targets of the plan, printed beside the rows (same run):

| target | plan | netlist | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|---|
| departure from the fit (uV) | <= 100 | extracted | 0.9 | 11.3 | 16.0 | 1.0 | 6.7 |
| DC loop gain (dB) | >= 55 | extracted | 57.6 | 55.2 | 57.0 | 57.4 | 45.5 |
| closed-loop gain drift from 27 C, 1.2 V (`alpha1_drift_pct` of the model, %) | <= 0.1 | model, extracted ra | 0 | -0.019 | +0.159 | -0.018 | -0.357 |
| output common-mode error, end of phi2 (mV) | <= 5 | extracted | 5.8 | 5.3 | 1.6 | 13.1 | 3.1 |
| amplifier noise, input-referred, .noise estimate (uV rms) | <= 90 at 105 C | extracted | 135 | 145 | 117 | 127 | 155 |

The drawn `ra` passes DRC and LVS (`signoff/ra.toml`, SIGNOFF PASS with both of its planted faults caught), and with its extracted netlist every transistor row is met at all five corners. The plan's targets for noise, gain drift and common-mode error are missed and stand in `signoff/pending`, as does the 60 dB SNDR stretch (58.9 to 59.9 dB in the model). At fast_hot both the amplifier noise and the gain drift after the 27 C trim hold the stretch back. Findings C1, C2, C3, C5 and C10 of the design review belong to the next revision of the residue amplifier and stand in `signoff/pending` too.

The whole stage is simulated once a corner. The `stage1` bench runs the stage, then the transfer of `ra` at the same corner, and the model takes each sample's flash code, sequence and sampling instant from the run (see the datasheet, Model, calibration and agreement). The longest bench is `stage1`, about 14 minutes of one core a corner; the last to finish are the logic flow (on four threads) and the rerun of the model under the sample-capacitor fault.

Recorded once outside CI on earlier commits (datasheet, Crossings and Mismatch): at ss with bcs passives, -40 C, and at ff with wcs passives, 105 C, every block met its rows (`make crossings` on commit c62dbc4). With the kit's mismatch models at tt (`make mismatch` on commit c62dbc4, fixed seeds), the departure from the fit stayed at or below 2.0 uV in 10 samples of `ra_linearity` and the whole stage converted with at most 0.766 LSB6 in 3 samples of `stage1`. Both predate the wire estimates of the arrays and the clocked stage-2 load, and were not run again.

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Magic, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) and the sign-off command `signoff`, which come with the chip-design machine this project runs on, and Python with numpy and scipy (`make setup` installs these). `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make stage1` | the main job: installs the Python packages, netlists the schematics, draws `ra` and runs the whole stage on transistors at the typical corner, printing its conversion error, power and agreement with the model |
| `make test` | installs the same, draws `ra`, runs the Python tests, then `signoff run` on each configuration in `signoff/` (`viepipe.toml` over every corner, `ra.toml` with DRC, LVS and the planted faults), and prints each bench's wall and CPU minutes (`make times`, read from /proc while signoff runs) and the open items |
| `make layout` | draws `ra` with Magic into `build/layout/ra.gds` |
| `make trim` | the trim procedure: calibration of the model through the estimator in Verilator at 27 C and 1.2 V on each process (tt, ss, ff), written into `doc/trim_words.csv`, which the datasheet and the `model` bench read |
| `make plots` | the datasheet's plots, from the runs that the datasheet names |
| `make crossings`, `make mismatch`, `make records` | the runs recorded once outside CI (`benches/records.toml`): block benches at the crossings of passives and transistors, mismatch of the residue transfer and the whole stage, the design-review records, and the whole stage with its references behind 30 to 300 Ohm (`make reference`) |

`bash .ci/run` does what CI does: `make setup` and `make test` with an empty home folder.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the leaf cells: xschem schematics, edited as the source, with the reason for each size beside the device, and their symbols; `make netlists` writes `build/xschem/CELL.spice` |
| `spice/` | hand-written levels above the cells: `flash9`, `flash17`, `dac33`, `stage1` |
| `layout/` | `ra.tcl`, the Magic script that draws the residue amplifier, and two small KLayout scripts (EXTBlock layer on the resistors, picture) |
| `benches/` | ngspice testbenches, one for each row of the specification, and the recorded runs in `benches/records.toml` |
| `viepipe/` | measurements that run after a bench (conversion error, linearity fit, agreement), the behavioural model and its bench, the trim procedure, and the drivers of the logic's benches, with tests in `tests/` |
| `rtl/` | the correction logic in SystemVerilog (sequence generator, estimator, correction) and its Verilator harness |
| `flow/` | the logic's OpenROAD flow: `config.mk`, the SDC and the script that runs the stock flow and reads its slack |
| `signoff/` | the sign-off configurations (`viepipe.toml` for the stage, `ra.toml` for the drawn residue amplifier), the locked limits and the list of open items |
| `tests/` | tests of the measurements, the model, the logic and the netlists; `tests/faults/` holds the planted faults, patches that sign-off applies to a copy, `tests/cases/` the calibration cases that the model writes for the logic bench, and `tests/logic/` the Icarus reset testbench |
| `doc/` | datasheet, design review and design notes |

The logic cells are one set named by function and drive. The number after the name is the drive in units of the smallest inverter (0.3 um NMOS), rounded to a power of two. Every device in them has l = 0.13 um.

| cell | function | NMOS / PMOS width (um) | used in |
|---|---|---|---|
| `inv_1` | inverter | 0.3 / 0.6 | `dac_unit`, `latch_1` |
| `inv_2` | inverter | 0.5 / 1 | `clockgen`, `dac_decode`, `strongarm` |
| `nand2_1` | two-input NAND | 0.6 / 0.6 | `dac_decode` |
| `nand2_2` | two-input NAND | 1 / 1 | `clockgen` |
| `nor2_1` | two-input NOR | 0.3 / 1.2 | `dac_decode`, `dac_unit` |
| `nor2_2` | two-input NOR | 0.5 / 2 | `clockgen`, `strongarm` |
| `latch_1` | transmission-gate D latch, transparent while `en` is high | 0.3 / 0.6 | `dac_decode` |
| `clkinv_4` | clock inverter | 1 / 2 | `clockgen` |
| `clkinv_8` | clock inverter | 2 / 4 (2 fingers) | `clockgen` |
| `clkinv_16` | clock inverter | 4 (2 fingers) / 8 (4 fingers) | `clockgen` |

In `clockgen` the clock inverters drive up to 400 fF each, gates and wire estimates together (the wire estimates take 0.2 fF/um from the drawn `ra`'s extracted tracks and the lengths that the arrays need). The phase gaps and edges are checked with those loads by `blk_clockgen` at tt and slow_cold.
