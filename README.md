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

Every figure in the tables comes from the clean-clone run of `.ci/run` on commit b9c4e40: `signoff run signoff/ra.toml` (`SIGNOFF PASS`, DRC, LVS and both of its planted faults) and `signoff run signoff/viepipe.toml`, which ends `SIGNOFF OPEN` because every row it misses stands in `signoff/pending`. `ra` is the second revision of the residue amplifier (review findings C1, C2, C3, C5 and C10), simulated from its extracted netlist; the other cells are schematics with estimated wire loads. Every transient starts from power-up with every node at zero. The other records come from these runs:

| run | commit | what it gave |
|---|---|---|
| clean-clone `.ci/run` | b9c4e40 | every row at the five corners; run time and each bench's CPU minutes from `make times` (datasheet, Results) |
| clean-clone `.ci/run`, stopped after its spec phase | e2f9eb4 (open items and documents only before b9c4e40) | the same figures; it showed the agreement at slow_cold, which was then listed as open |
| `make powerup` | 2b46f70 | the whole stage from a 10 us supply and reference ramp, every sample from 20 us: 0.772 LSB6 at slow_cold, 0.575 at fast_hot |
| `make supply` | 2b46f70 | the whole stage through a 10% supply step down and back, each over 1 us: 0.766 LSB6 at tt and 0.767 at fast_hot, output common mode within 18 mV of its level before the step |
| `make trim` | c4faba7 | the trim words in `doc/trim_words.csv` |
| `make reference` (`stage1_reference` at tt) | 8e699c8, 32180f1 | the references' largest source resistance and their decoupling, with the first amplifier (datasheet, Ports) |
| `make crossings`, `make mismatch` | c62dbc4 | crossings and mismatch records of the first amplifier (datasheet) |

| specification row | limit | netlist | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|---|
| whole-stage conversion error at tt (`conversion_typical`) | <= 0.75 LSB6 | extracted ra | **0.7664** (open) |  |  |  |  |
| whole-stage conversion error (`conversion`) | <= 1.0 LSB6 | extracted ra | 0.7664 | 0.7717 | 0.7715 | 0.7633 | 0.5745 |
| power, supply and references (`power`, stretch 0.5) | <= 0.8 mW at tt | extracted ra | 0.3669 | 0.3769 | 0.2007 | 0.3649 | 0.5205 |
| residue amplifier phase margin (`ra_phase_margin`) | >= 60 deg | extracted | 80.9 | 81.0 | 85.1 | 80.7 | 77.7 |
| common-mode phase margin (`ra_cm_phase_margin`) | >= 60 deg | extracted | 74.8 | 76.2 | 79.5 | 73.3 | 68.7 |
| bias start-up, 1 us / 1 ms ramp (`ra_startup`) | <= 10 us | extracted, real flash17 load | 0.69 / 0.00 | 1.43 / 0.00 | 0.69 / 0.00 | 0.27 / 0.00 | 1.02 / 0.00 |
| bias current after start-up (`ra_bias_started`) | >= 1 uA | extracted | 4.63 | 5.45 | 2.72 | 4.02 | 7.46 |
| departure from gain + cubic fit, input-referred (`ra_linearity`) | <= 0.6 mV | extracted | 0.0034 | 0.0453 | 0.1248 | 0.0008 | 0.0035 |
| flash comparator offset sigma, outermost flash9, 30 samples (`comparator_offset`) | <= 10 mV | schematic | 5.5 |  |  |  |  |
| SNDR after trim, -1 dBFS near Nyquist (`sndr_trimmed`, stretch 60) | >= 58 dB | model, extracted ra | 59.98 | 59.83 | 59.31 | 60.10 | 59.81 |
| SNDR with the correction off (`sndr_untrimmed`, printed) |  | model, extracted ra | 59.78 | 59.55 | 59.98 | 59.86 | 59.02 |
| calibration error at the residue edge (`calibration`) | <= 0.1 LSB | model and logic in Verilator | 0.055 | 0.055 | 0.055 | 0.054 | 0.054 |
| model against transistors (`model_agreement`) | <= 0.1 % | model and the whole-stage run, extracted ra | 0.0373 | 0.0729 | **0.1108** (open) | 0.0158 | 0.0211 |
| logic bench failures (`logic_bench`) | 0 | RTL in Verilator | 0 |  |  |  |  |
| unknown outputs after reset (`logic_reset`) | 0 | RTL in Icarus | 0 |  |  |  |  |
| route violations (`logic_route`) | 0 | OpenROAD flow | 0 |  |  |  |  |
| setup / hold slack at slow, 5% derate (`logic_setup_slow`, `logic_hold_slow`) | >= 0 ns | OpenROAD flow | 389.22 / 0.273 |  |  |  |  |
| setup / hold slack at fast, 5% derate (`logic_setup_fast`, `logic_hold_fast`) | >= 0 ns | OpenROAD flow | 395.58 / 0.114 |  |  |  |  |

Rows of the project's own configuration for the residue amplifier (same run):

| row | limit | netlist | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|---|
| smallest saturation margin in phi2, OTA and CMFB (`ra_op_margin`) | >= 50 mV | extracted | 63.5 | **9.5** | **49.2** | 53.0 | **17.8** |
| cycles until the output common mode stays within 5 mV of vcm, 1 us ramp (`ra_cm_startup`) | <= 10 | extracted | 5 | 7 | **none** (settles at -7.5 mV) | 4 | 6 |
| output common-mode error through a 10% supply step (`ra_supply_step`) | <= 60 mV | extracted | 15.2 | 14.3 | 26.0 | 16.7 | 11.8 |

Design targets of the plan, printed beside the rows (same run):

| target | plan | netlist | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|---|
| departure from the fit (uV) | <= 100 | extracted | 3.4 | 45.3 | 124.8 | 0.8 | 3.5 |
| DC loop gain (dB) | >= 55 | extracted | 60.3 | 54.4 | 63.1 | 63.4 | 53.5 |
| closed-loop gain drift from 27 C, 1.2 V (`alpha1_drift_pct` of the model, %) | <= 0.1 | model, extracted ra | 0 | -0.071 | +0.333 | +0.033 | -0.096 |
| output common-mode error, end of phi2 (mV) | <= 5 | extracted | 2.8 | 3.7 | 4.8 | 4.2 | 3.3 |
| amplifier noise, input-referred, .noise estimate (uV rms) | <= 90 at 105 C | extracted | 107 | 117 | 94 | 99 | 128 |
| SNDR over 20 fixed model seeds, mean / worst (dB) |  | model, extracted ra | 60.12 / 59.99 | 60.02 / 59.89 | 59.25 / 58.93 | 60.18 / 60.06 | 59.96 / 59.83 |

The second amplifier takes the input common mode and the PMOS cascode gate from replicas of the tail's and the input pair's drain room (through rhigh), doubles the first stage and the Miller capacitance for noise, and replaces the common-mode control by a PMOS pair that compares the sense node with a refresh level taken from ground, with the pair's difference current on top of a fixed share. A supply step now moves the output common mode by 12 to 26 mV instead of about 245 mV, the common-mode loop starts by itself from power-up in 4 to 7 cycles, the model's gain drift is within 0.1% except at slow_cold, where it comes from the block transfer bench and has not been shown on the whole stage, and the stage uses 0.367 mW at tt. What stays open is listed in `signoff/pending` with its figures and reasons: the saturation margin (five stacked devices do not fit 50 mV each at 105 C and 1.08 V, with the attempts in the design notes), the common-mode start at slow_cold, the agreement at slow_cold (the summing-node reset switches lost gate drive to the higher input common mode), the conversion at tt (a sample whose residue lies on a flash17 trip point), the 60 dB stretch and the noise, drift and fit targets.

The whole stage is simulated once a corner. The `stage1` bench runs the stage from power-up, then the transfer of `ra` at the same corner, and the model takes each sample's flash code, sequence and sampling instant from the run (see the datasheet, Model, calibration and agreement).

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Magic, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) and the sign-off command `signoff`, which come with the chip-design machine this project runs on, and Python with numpy and scipy (`make setup` installs these). `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make stage1` | the main job: installs the Python packages, netlists the schematics, draws `ra` and runs the whole stage on transistors at the typical corner, printing its conversion error, power and agreement with the model |
| `make test` | installs the same, draws `ra`, runs the Python tests, then `signoff run` on each configuration in `signoff/` (`viepipe.toml` over every corner, `ra.toml` with DRC, LVS and the planted faults), and prints each bench's wall and CPU minutes (`make times`, read from /proc while signoff runs) and the open items |
| `make layout` | draws `ra` with Magic into `build/layout/ra.gds` |
| `make trim` | the trim procedure: calibration of the model through the estimator in Verilator at 27 C and 1.2 V on each process (tt, ss, ff), written into `doc/trim_words.csv`, which the datasheet and the `model` bench read |
| `make plots` | the datasheet's plots, from the runs that the datasheet names |
| `make crossings`, `make mismatch`, `make records` | the runs recorded once outside CI (`benches/records.toml`): block benches at the crossings of passives and transistors, mismatch of the residue transfer and the whole stage, the design-review records, the whole stage with its references behind 30 to 300 Ohm (`make reference`), its power-up at slow_cold and fast_hot (`make powerup`), a supply step at tt and fast_hot (`make supply`) and the common-mode start of `ra` with a 1 ms supply ramp (`make slowramp`) |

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
