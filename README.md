# viepipe

viepipe is the first stage of a 10-bit, 2 MS/s pipelined ADC for a microcontroller on IHP SG13G2. It samples a 1.2 Vpp differential input, resolves it with a 9-level flash, subtracts a 33-level capacitive DAC and amplifies the residue by 4 in a deliberately weak two-stage Miller OTA. A 17-level back-end flash digitises the residue. The amplifier's gain error and third-order distortion are measured once in a calibration mode (input held at zero inside the stage, three pseudo-random ±Δ/4 sequences added to the DAC code) and cancelled in logic with frozen trim words, after A. Panigada and I. Galton, "A 130mW 100MS/s Pipelined ADC with 69dB SNDR Enabled by Digital Harmonic Distortion Correction" (ISSCC 2009).

```
 vinp/vinn ──> bootstrap_switch x2 ──> sample_caps (Cs) ──┐
     │                                                    ├──> sump/sumn ──> ra (OTA, SC CMFB, bias, Cf) ──> resp/resn ──> flash17 ──> d2[15:0]
     └──> flash9 (8 strongarm, ref_ladder taps) ──> dac_decode ──> dac33 (2 x 32 dac_unit) ┘
                     │                  ^ cal, t1..t3
                     └──> d1[7:0]       clk ──> clockgen ──> phi1, phi1e, phi2, phi2e, c9, c17
```

RESULTS

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice and the sign-off command `signoff`, which come with the chip-design machine this project runs on. `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make stage1` | the main job: installs the Python packages, netlists the schematics and runs the whole stage on transistors at the typical corner, printing its conversion error and power |
| `make test` | installs the same, runs the Python tests, then `signoff run signoff/viepipe.toml` over every corner, and prints the open items |

`bash .ci/run` does what CI does: `make setup` and `make test` with an empty home folder.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | cell sources, one `.subckt` a file, with the reason for each size beside the device |
| `xschem/` | schematics and symbols laid out from `cells/` by `tools/sch_from_cir.py` (`make schematics`); generated, committed |
| `spice/` | hand-written levels above the cells: `flash9`, `flash17`, `dac33`, `stage1` |
| `benches/` | ngspice testbenches, one for each row of the specification, and the recorded runs in `benches/records.toml` |
| `viepipe/` | measurements that run after a bench (conversion error, linearity fit), with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review and design notes |
