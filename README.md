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

Extracted figures come from the clean-clone run of `.ci/run` on commit 25f3302 (about 44 minutes): the whole stage, start-up, bias and the residue transfer from `signoff run signoff/viepipe.toml`, which simulates the drawn `ra` from its extracted netlist, the loop and the noise also from `signoff run signoff/ra.toml`; the closed-loop gain, its drift and the common-mode error, which no row takes, from `signoff sim signoff/viepipe.toml ra_linearity` at the five corners on commit c62dbc4 (same layout and benches; the rows it shares with CI gave the same values). Schematic figures come from the clean-clone run of `.ci/run` on commit 9edd28a, when `signoff/viepipe.toml` used the schematic of `ra` (the schematics have not changed since), and the schematic noise from `signoff sim signoff/viepipe.toml ra_noise` on commit 799e622. The model's figures come from `signoff sim signoff/viepipe.toml model` at the five corners, the logic's from `signoff sim signoff/viepipe.toml logic_bench logic_reset` and `logic_flow`, all on commit c2d88f7, and the agreement from `signoff sim signoff/viepipe.toml agreement` at the five corners (commits 4ca6270 and ce1c158, the same agreement code). The clean-clone run of `.ci/run` on commit fde0574 (84 minutes) gave the same model, agreement and logic figures, with `SIGNOFF PASS` on both configurations and all four planted faults caught. The datasheet has every figure with its run.

| specification row | limit | netlist | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|---|
| whole-stage conversion error at tt (`conversion_typical`) | <= 0.75 LSB6 | schematic ra | 0.568 |  |  |  |  |
|  |  | extracted ra | 0.572 |  |  |  |  |
| whole-stage conversion error (`conversion`) | <= 1.0 LSB6 | schematic ra | 0.568 | 0.769 | 0.769 | 0.534 | 0.765 |
|  |  | extracted ra | 0.572 | 0.771 | 0.771 | 0.533 | 0.766 |
| power, supply and references (`power`, stretch 0.5) | <= 0.8 mW at tt | schematic ra | 0.236 | 0.234 | 0.132 | 0.238 | 0.324 |
|  |  | extracted ra | 0.236 | 0.234 | 0.132 | 0.238 | 0.324 |
| residue amplifier phase margin (`ra_phase_margin`) | >= 60 deg | schematic | 78.0 | 78.5 | 81.3 | 78.1 | 75.8 |
|  |  | extracted | 76.4 | 76.9 | 80.0 | 76.5 | 74.1 |
| common-mode phase margin (`ra_cm_phase_margin`) | >= 60 deg | schematic | 67.0 | 69.6 | 70.1 | 66.4 | 67.4 |
|  |  | extracted | 66.8 | 69.7 | 70.3 | 66.4 | 68.0 |
| bias start-up, 1 us / 1 ms ramp (`ra_startup`) | <= 10 us | schematic | 0.14 / 0.00 | 0.38 / 0.00 | 0.14 / 0.00 | 0.00 / 0.00 | 0.06 / 0.00 |
|  |  | extracted | 0.15 / 0.00 | 0.47 / 0.00 | 0.22 / 0.00 | 0.00 / 0.00 | 0.04 / 0.00 |
| bias current after start-up (`ra_bias_started`) | >= 1 uA | schematic | 4.73 | 5.65 | 2.67 | 4.09 | 7.98 |
|  |  | extracted | 4.73 | 5.65 | 2.67 | 4.09 | 7.98 |
| departure from gain + cubic fit, input-referred (`ra_linearity`) | <= 0.6 mV | schematic | 0.0001 | 0.0055 | 0.0195 | 0.0017 | 0.0050 |
|  |  | extracted | 0.0009 | 0.0113 | 0.0162 | 0.0013 | 0.0067 |
| flash comparator offset sigma, outermost flash9, 30 samples (`comparator_offset`) | <= 10 mV | schematic | 5.5 |  |  |  |  |
| SNDR after trim, -1 dBFS near Nyquist (`sndr_trimmed`, stretch 60) | >= 58 dB | model, extracted ra | 59.78 | 59.63 | 59.88 | 59.94 | 58.91 |
| SNDR with the correction off (`sndr_untrimmed`, printed) |  | model, extracted ra | 59.32 | 59.20 | 59.96 | 59.09 | 57.10 |
| calibration error at the residue edge (`calibration`) | <= 0.1 LSB | model and logic in Verilator | 0.054 | 0.054 | 0.054 | 0.054 | 0.054 |
| model against transistors (`model_agreement`) | <= 0.1 % | model and whole stage, extracted ra | 0.0372 | 0.0799 | 0.0904 | 0.0086 | 0.0525 |
| logic bench failures (`logic_bench`) | 0 | RTL in Verilator | 0 |  |  |  |  |
| unknown outputs after reset (`logic_reset`) | 0 | RTL in Icarus | 0 |  |  |  |  |
| route violations (`logic_route`) | 0 | OpenROAD flow | 0 |  |  |  |  |
| setup / hold slack at slow, 5% derate (`logic_setup_slow`, `logic_hold_slow`) | >= 0 ns | OpenROAD flow | 389.26 / 0.233 |  |  |  |  |
| setup / hold slack at fast, 5% derate (`logic_setup_fast`, `logic_hold_fast`) | >= 0 ns | OpenROAD flow | 395.60 / 0.098 |  |  |  |  |

Design targets of the plan, printed beside the rows:

| target | plan | netlist | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|---|
| departure from the fit (uV) | <= 100 | schematic | 0.1 | 5.5 | 19.5 | 1.7 | 5.0 |
|  |  | extracted | 0.9 | 11.3 | 16.2 | 1.3 | 6.7 |
| DC loop gain (dB) | >= 46 at slow (OTA gain 66 dB) | schematic | 58.7 | 56.0 | 58.1 | 58.4 | 45.5 |
|  |  | extracted | 57.6 | 55.2 | 57.0 | 57.4 | 45.5 |
| closed-loop gain drift from 27 C, 1.2 V (%) | <= 0.2 | schematic | +0.000 | -0.037 | +0.158 | -0.023 | -0.355 |
|  |  | extracted | +0.000 | -0.043 | +0.131 | -0.016 | -0.360 |
| output common-mode error, end of phi2 (mV) | <= 5 | schematic | 2.9 | 7.4 | 3.3 | 7.6 | 5.8 |
|  |  | extracted | 5.8 | 5.3 | 1.6 | 13.1 | 3.1 |
| amplifier noise, input-referred, .noise estimate (uV rms) | <= 70 at 105 C | schematic | 136 | 146 | 117 | 127 | 155 |
|  |  | extracted | 135 | 145 | 117 | 127 | 155 |

The drawn `ra` passes DRC and LVS (`signoff/ra.toml`, SIGNOFF PASS with both of its planted faults caught), and with its extracted netlist every transistor row is met at all five corners. Its first drawn version held the output common mode 36 mV above vcm (clock gate stubs beside the CMFB's refresh nodes, see the design notes), and the whole stage missed the conversion row with it; the layout was mended. The plan's targets for noise, gain drift at fast_hot and the common-mode error at fast are missed and stand in `signoff/pending`, as does the 60 dB SNDR stretch (58.9 to 59.9 dB in the model), which the amplifier noise holds back.

Recorded once outside CI (datasheet, Crossings and Mismatch): at ss with bcs passives, -40 C, and at ff with wcs passives, 105 C, every block meets its rows (`make crossings` on commit c62dbc4: `ra` extracted, the other cells on their schematics). With the kit's mismatch models at tt (the runs of `make mismatch` on commit c62dbc4, fixed seeds, `ra` extracted, the other cells on their schematics), the departure from the fit stays at or below 2.0 uV in 10 samples of `ra_linearity` and the whole stage converts with at most 0.766 LSB6 in 3 samples of `stage1`.

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Magic, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) and the sign-off command `signoff`, which come with the chip-design machine this project runs on, and Python with numpy and scipy (`make setup` installs these). `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make stage1` | the main job: installs the Python packages, netlists the schematics and runs the whole stage on transistors at the typical corner, printing its conversion error and power |
| `make test` | installs the same, draws `ra`, runs the Python tests, then `signoff run` on each configuration in `signoff/` (`viepipe.toml` over every corner, `ra.toml` with DRC, LVS and the planted faults), and prints each bench's run time and the open items |
| `make layout` | draws `ra` with Magic into `build/layout/ra.gds` |
| `make trim` | the trim procedure: calibration of the model through the estimator in Verilator at 27 C and 1.2 V on each process (tt, ss, ff), written into `doc/trim_words.csv`, which the datasheet and the `model` bench read |
| `make plots` | the datasheet's plots, from the runs that the datasheet names |
| `make crossings`, `make mismatch`, `make records` | the runs recorded once outside CI (`benches/records.toml`): block benches at the crossings of passives and transistors, mismatch of the residue transfer and the whole stage, and the design-review records |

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
