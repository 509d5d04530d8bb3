# pewtank

pewtank is a 2.4 GHz inverse class-E power amplifier macro on SKY130 for a low-power
radio transceiver. A thick-oxide NMOS switch, driven at a trimmed duty ratio by a
tapered 1.8 V driver, feeds a parallel L_P C_P tank through a small series coil, and a
3-bit MIM bank trims the capacitance at the drain node. It puts about 16 dBm into a
50 ohm load from 1.8 V. The design is sized from the closed-form inverse class-E
equations at any duty ratio (Wang, Foo and He, "Derivation of Closed-Form Design
Equations for Idealized Operation of Inverse Class-E Power Amplifiers at Any Duty
Ratio", Section II) at D = 0.40 with the 50 ohm load as R.

```
              VDDPA
                |
          pt_choke 15 nH
                |
   +------------X--------------+
   |            |              |
 pt_coil    pt_capbank        C_DC          pt_tank
 0.347 nH   CTRIM[2:0]         |
   |                         RFOUT ---+--------+------- 50 ohm load
   SW                          |      |        |
   |                          L_P    C_P      VSS
 pt_switch <-G- pt_final <-Q- pt_predrv <-P- pt_duty <- CLK, EN, DUTY[3:0]
   |
  VSS
```

## Results

The figures below come from a clean-clone run of `bash .ci/run`, which runs `signoff
run` on every configuration in `signoff/`. The whole circuit is simulated from the
extracted layouts of the switch, the cap bank and the final stages (the flat netlists
of `layout/extract.tcl`, with parallel fingers merged) and from the schematics of the
duty generator and predriver, with the straps' and the bank feed's resistances in
`pewtank_core`. Because two blocks are still schematics, `spec/values.csv` of that
run marks every whole-circuit figure as schematic. The drawn blocks' own rows come
from their own configurations, on extracted netlists. The whole configuration ends in
SIGNOFF OPEN, with the rows that miss listed in `signoff/pending`, and `pt_switch`,
`pt_capbank` and `pt_final` end in SIGNOFF PASS.

Whole circuit after trim (`pa` bench). The peak is judged with both supplies at 1.89 V
and the corner's codes. The model rows are the Verilog-A model at the same codes and
supply, fitted in the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold | Row |
|---|---|---|---|---|---|
| duty code, cap code | 14, 5 | 15, 2 | 15, 2 | 6, 7 | |
| output power (dBm) | 16.17 | 15.54 | 14.38 | 17.14 | at least 16 at tt, 14 elsewhere |
| output power, model (dBm) | 16.29 | 15.71 | 14.57 | 17.20 | within 0.5 dB |
| drain efficiency (%) | 51.7 | 51.9 | 52.2 | 64.4 | at least 30 |
| peak V_ds at 1.89 V (V) | 4.90 | 4.77 | 4.69 | 4.81 | at most 5.0 |
| duty at G | 0.502 | 0.575 | 0.513 | 0.424 | |
| total DC power (mW) | 155.8 | 139.4 | 120.6 | 165.9 | at most 320 at tt |
| VDD power (mW) | 75.7 | 70.5 | 68.1 | 85.6 | |
| VDDG 10 to 90 % rise (ns) | | 28.7 | | 16.8 | at least 16 |
| whole-circuit runs of the trim | 3 | 2 | 2 | 2 | at most 10 |

Duty bench, and the transient benches at 1.89 V:

| Figure | tt | ss_cold | ss_hot | ff_cold | Row |
|---|---|---|---|---|---|
| lowest duty at G | 0.234 | 0.272 | 0.289 | 0.217 | at most 0.30 |
| highest duty at G | 0.519 | 0.568 | 0.511 | 0.555 | at least 0.45 |
| duty codes with no pulse at G (16 less `codes_pulsing`) | 0 to 3 | 0 to 6 | 0 to 7 | none | |
| largest step touching 0.30 to 0.45 | 0.030 | 0.061 | 0.046 | 0.037 | at most 0.05 |
| whole-run peak V_ds, clock held high / low (V) | | | 4.54 / 4.54 | 5.10 / 4.96 | at most 5.0 |
| output 40 ns after the clock resumes, held high / low (dB) | | | -4.29 / -5.00 | -0.002 / -0.007 | within 0.5 |
| longest G pulse, clock held high (ns) | | | 0.56 | 0.36 | at most 0.7 |
| whole-run peak V_ds, EN low for 30 ns (V) | | | 4.54 | 4.79 | at most 5.0 |

Over the 20 fixed seeds at tt the lowest duty is at most 0.281, the highest at least
0.501, the duty is monotonic and the largest step is 0.047. Block figures:

| Figure | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| switch C_ds (pF) | 0.838 | 0.840 | 0.847 | 0.829 | `switch` bench, extracted |
| switch R_on (ohm) | 2.39 | 2.22 | 3.39 | 1.63 | same |
| G rise / fall (ps) | | | 38.8 / 36.1 | | `final` bench, extracted final stages and switch, `signoff run signoff/pt_final.toml` |
| bank span (pF) / lowest Q | 3.87 / 30.8 | 4.50 / 29.4 | 4.47 / 20.4 | 3.29 / 47.8 | `capbank` bench, extracted, `signoff run signoff/pt_capbank.toml` |

Output power at tt meets 16 dBm with 0.17 dB to spare. The trim is now guided by the
Verilog-A model: it searches all 128 code pairs and two to four transistor runs settle
the duty code, where the direct search took nine or ten runs and stopped at 16.04 dBm
(duty code 15, cap code 6). The model agrees with the transistors within 0.06 to
0.19 dB at the trimmed codes. The switch's R_on at ss_hot, the duty step at ss_cold,
the restart peak with the clock held high at ff_cold and the late restart at ss_hot
miss, and `signoff/pending` gives each with its attempts. The duty generator is drawn
on a branch that never reached the main line, and is not yet simulated in the whole
circuit, whose run it slows 3.5 times. The planted faults are caught: the half-switch
fault by `pout_typical` (13.42 dBm with one row of fingers), the bank's swapped
buffers by `capbank_monotonic` and the switch's missing drain vias by LVS.

The whole `bash .ci/run` of that clean clone took 12.6 minutes on 8 cores and 61
minutes of CPU time (`time`, user). Each bench's runs, each on one thread, summed
from the run folders (`pewtank/bench_times.py`):

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| pewtank | pa (trim and whole circuit, model included) | 8 | 23.0 |
| pewtank | duty (4 corners and 20 seeds) | 24 | 22.1 |
| pewtank | enable, stopclk_high, stopclk_low | 6 | 6.5 |
| pewtank | switch, final, capbank, dutygen | 13 | 0.8 |
| pewtank | planted fault (layout and pa at tt) | 1 | about 4 |
| pt_capbank | capbank, extracted, and its fault | 4 | 7.5 |
| pt_final, pt_switch | final, switch, extracted | 5 | 0.5 |

The rest of the 61 minutes is layout, extraction, DRC and LVS. The datasheet is
`doc/datasheet.rst`, with the loss table, the model and the trim; the review table is
`doc/design_review.rst`, the record of design failures `doc/failures.rst`, the
crossings `doc/crossings.rst`, and the model's records `doc/trim_table.rst`,
`doc/model_check.rst`, `doc/sweeps.rst` and `doc/losses.rst`. Plots are in
`doc/plots`.

## Set-up

Two commands on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make pa` | the main job: trims both codes of the whole circuit at tt and prints the table of results of that corner |
| `bash .ci/run` | installs what the tests need, then runs them (`make test`: the unit tests, then `signoff run` on every configuration in `signoff/`) |

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only its last line `SIGNOFF PASS` means
  signed off. `SIGNOFF OPEN` means that everything that failed is on the list in
  `signoff/pending`.
- ngspice (45 was used), with the SKY130 PDK (sky130A) under `$PDK_ROOT`.
- OpenVAF, which the `pa` bench calls to compile the Verilog-A switch model
  (`model/pt_switch_model.va`) into its own run folder.
- Magic, which builds the drawn blocks from their scripts in `layout/` (`make layout`
  writes `build/layout/*.gds` and, next to each, the extracted netlist that the whole
  circuit simulates), and netgen, which signoff calls for LVS.
- Python 3.11 with NumPy and pytest, and matplotlib for `make plots` (`requirements.txt`);
  `make layout-plots` also needs KLayout's Python module (`$PYTHON_EXE`).

Other targets: `make design` prints the closed-form design, `make switch`, `make final`,
`make capbank`, `make dutygen` and `make duty` run one bench at `CORNER` (default tt),
`make corners` runs the trimmed whole circuit at every corner, `make crossings` runs the
block benches at the corners outside the locked set into `doc/crossings.rst`. The model's
records run outside CI, each on the sign-off's benches: `make trim-table` (the `pa` bench
at every corner into `doc/trim_table.rst` and `benches/trim_table.csv`), `make
model-check` (`doc/model_check.rst`), `make sweeps` (`doc/sweeps.rst`), `make losses`
(`doc/losses.rst`) and `make duty-curves`, after which `make plots` redraws the
datasheet's plots.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | in | 0 to VDD | carrier clock, 2.4 GHz, 50 % duty |
| EN | in | 0 to VDD | 1 ramps the amplifier on, 0 ramps it off and then holds G low |
| DUTY[3:0] | in | 0 to VDD | duty code; the lowest codes give no pulse at G and no output, and from the first code that pulses the duty at G rises with the code (the duty bench's table above gives the codes with no pulse) |
| CTRIM[2:0] | in | 0 to VDD | capacitance code, capacitance at X rises with code |
| RFOUT | out | about +-2.8 V around 0 | AC-coupled output to the 50 ohm load |
| VDD | supply | 1.71 to 1.89 V | driver supply; VDD and VDDPA are taken from the same supply; with VDD at 1.71 V under VDDPA at 1.89 V the ss_cold codes widen the duty at G to 0.58 and take the peak to 4.97 V, past the trim's 4.9 V (the datasheet's fixed-code runs) |
| VDDPA | supply | 1.71 to 1.89 V | drain supply, the same supply as VDD |
| VSS | supply | 0 | ground |

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: the blocks, the coils and the two levels `pewtank_core` and `pewtank` |
| `layout/` | one Magic script a drawn block (`pt_switch`, `pt_capbank`, `pt_final`), the flat extraction with merged fingers that the whole circuit simulates (`extract.tcl`) and the plot renderer |
| `benches/` | ngspice decks of the block benches, the duty bench and the stopped-clock and enable benches, and the trim table's codes |
| `model/` | the Verilog-A switch model, the block decks that fit its parameters and the configuration of the study benches outside CI |
| `pewtank/` | the closed-form synthesis, the waveform measurements, the `pa` bench, the model and its fits, the trim search, the duty sweep, the transient figures, the loss account and the study benches |
| `signoff/` | the sign-off configurations (`pewtank`, `pt_switch`, `pt_capbank`, `pt_final`), the locked limits and the list of open items |
| `crossings/` | the configuration that adds the crossing corners to the whole one, for `make crossings` outside CI |
| `tests/` | unit tests of the synthesis, the measurements, the model, the trim and the bench scripts; `tests/faults/` holds the planted faults |
| `doc/` | datasheet, design review table, the record of design failures and the generated tables of the model's records |
