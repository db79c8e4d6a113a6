# viepipe

viepipe is the first stage of a 10-bit, 2 MS/s pipelined ADC for a microcontroller on IHP SG13G2. It samples a 1.2 Vpp differential input, resolves it with a 9-level flash, subtracts a 33-level capacitive DAC and amplifies the residue by 4 in a deliberately weak two-stage Miller OTA. A 17-level back-end flash digitises the residue. The amplifier's gain error and third-order distortion are measured once in a calibration mode (input held at zero inside the stage, three pseudo-random ±Δ/4 sequences added to the DAC code) and cancelled in logic with frozen trim words, after A. Panigada and I. Galton, "A 130mW 100MS/s Pipelined ADC with 69dB SNDR Enabled by Digital Harmonic Distortion Correction" (ISSCC 2009).

```
 vinp/vinn ──> bootstrap_switch x2 ──> sample_caps (Cs) ──┐
     │                                                    ├──> sump/sumn ──> ra (OTA, SC CMFB, bias, Cf) ──> resp/resn ──> flash17 ──> d2[15:0]
     └──> flash9 (8 strongarm, ref_ladder taps) ──> dac_decode ──> dac33 (2 x 32 dac_unit) ┘
                     │                  ^ cal, t1..t3
                     └──> d1[7:0]       clk ──> clockgen ──> phi1, phi1e, phi2, phi2e, c9, c17
```

Every analog block is a first cut on transistors: xschem schematics of the kit's devices with estimated wire loads, simulated in ngspice at the four locked corners. Nothing is drawn yet, and the behavioural model, the calibration logic and the trim procedure are not built. `doc/datasheet.rst` has the full tables and the runs that made them, `doc/design_review.rst` the review of the plan and `doc/design_notes.rst` the design failures met so far.

## Results

Every figure below comes from the schematic. "CI" means `signoff run signoff/viepipe.toml`, which runs each bench at every corner; the whole-stage figures come from `signoff sim signoff/viepipe.toml stage1 --corner tt,slow,slow_cold,fast`.

| specification row | limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| whole-stage conversion error at tt (`conversion_typical`) | <= 0.75 LSB6 | 0.53 | | | |
| whole-stage conversion error (`conversion`) | <= 1.0 LSB6 | 0.53 | 1.07 (missed) | 0.77 | not recorded |
| whole-stage power, supply and references | <= 0.8 mW (stretch 0.5) | 0.230 | 0.228 | 0.129 | not recorded |

| specification row | limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| residue amplifier phase margin, differential | >= 60 deg | 78.8 | 79.3 | 83.0 | 79.0 |
| residue amplifier phase margin, common mode | >= 60 deg | 67.3 | 69.0 | 65.5 | 67.0 |
| bias start-up, 1 us / 1 ms supply ramp | <= 10 us | 0.14 / 0 | 0.77 / 0 | 0.27 / 0 | 0.12 / 0 |
| bias current after start-up | >= 1 uA | 4.73 | 5.65 | 2.67 | 4.09 |
| departure from gain + cubic fit, input-referred | <= 0.6 mV | 0.001 | 0.012 | 0.119 | 0.003 |
| flash comparator offset sigma, outermost flash9, 30 samples | <= 10 mV | 6.9 | | | |
| SNDR after trim, model | >= 58 dB | not built | | | |
| calibration error at the residue edge, model and logic | <= 0.1 LSB | not built | | | |
| model against transistors | <= 0.1 % | not built | | | |

The noise of the residue amplifier, estimated from `.noise` at slow on the first cut of `ra` (before its common-mode control was strengthened, and not a committed bench), was about 140 uV rms input-referred against a plan budget of 70 uV. It is listed as open in `signoff/pending`, because it bears on the SNDR rows of the model.

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice and the sign-off command `signoff`, which come with the chip-design machine this project runs on. `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make stage1` | the main job: installs the Python packages, netlists the schematics and runs the whole stage on transistors at the typical corner, printing its conversion error and power |
| `make test` | installs the same, draws `ra`, runs the Python tests, then `signoff run` on each configuration in `signoff/` (`viepipe.toml` over every corner, `ra.toml` with DRC, LVS and the planted faults), and prints each bench's run time and the open items |
| `make layout` | draws `ra` with Magic into `build/layout/ra.gds` |
| `make crossings`, `make mismatch`, `make records` | the runs recorded once outside CI (`benches/records.toml`): block benches at the crossings of passives and transistors, mismatch of the residue transfer and the whole stage, and the design-review records |

`bash .ci/run` does what CI does: `make setup` and `make test` with an empty home folder.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the leaf cells: xschem schematics, edited as the source, with the reason for each size beside the device, and their symbols; `make netlists` writes `build/xschem/CELL.spice` |
| `spice/` | hand-written levels above the cells: `flash9`, `flash17`, `dac33`, `stage1` |
| `layout/` | `ra.tcl`, the Magic script that draws the residue amplifier, and two small KLayout scripts (EXTBlock layer on the resistors, picture) |
| `benches/` | ngspice testbenches, one for each row of the specification, and the recorded runs in `benches/records.toml` |
| `viepipe/` | measurements that run after a bench (conversion error, linearity fit), with tests in `tests/` |
| `signoff/` | the sign-off configurations (`viepipe.toml` for the stage, `ra.toml` for the drawn residue amplifier), the locked limits and the list of open items |
| `tests/` | tests of the measurements and netlists; `tests/faults/` holds the planted faults, patches that sign-off applies to a copy |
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
| `clkinv_4` | clock inverter, up to 60 fF | 1 / 2 | `clockgen` |
| `clkinv_8` | clock inverter, up to 150 fF | 2 / 4 (2 fingers) | `clockgen` |
| `clkinv_16` | clock inverter, up to 250 fF | 4 (2 fingers) / 8 (4 fingers) | `clockgen` |
