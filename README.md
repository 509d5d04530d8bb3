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

The circuit was reworked after the last complete sign-off run: the soft start moved
from the duty generator's delay path into a header that ramps the final stages' rail
VDDG, the duty generator got a RUN latch, a clock watch and its own filtered supply,
the switch was drawn and is simulated from its extracted layout (1.62 mm, with 0.14
ohm straps on each side in `pewtank_core`), the cap bank was drawn, and the trim was
rewritten to bracket the duty code at 1.89 V. No whole `signoff run` of
`signoff/pewtank.toml` has completed on this circuit yet, so its rows stand open as a
group in `signoff/pending`, with every figure known to miss listed beside it.

The figures we have for this circuit come from single runs on the schematic (whole
circuit with the extracted switch only where noted), at a fixed duty code 8 and cap
code 4 rather than the trimmed codes:

| Figure | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| VDDG 10 to 90 % rise (ns) | 22.1* | 19.5 | 27.2 | 16.3 | whole circuit, schematic switch |
| duty at G, code 8 | 0.41* | 0.48 | 0.46 | 0.59 | same runs |
| output power at code 8 (dBm) | 15.4* | 13.8 | 12.4 | 17.3 | same runs |
| G rise / fall, 20 to 80 % (ps) | | | 44.9 / 39.0 | | `final` bench, schematic, eight-stage predriver |
| switch C_ds (pF), extracted | 0.833 | 0.835 | 0.842 | 0.824 | `switch` bench, `signoff run signoff/pt_switch.toml` |
| switch R_on (ohm) | 2.39 | 2.22 | 3.39 | 1.63 | same |

The tt figures marked * come from the run before the duty generator's output stage
was strengthened and 72 pF were put on VDDG; the other corners were run after it.
The whole-circuit rows above were run with the six-stage predriver, before the
eight-stage one now in `spice/pt_predrv.spice`.

The drawn blocks pass their own configurations: `signoff run signoff/pt_switch.toml`
and `signoff run signoff/pt_capbank.toml` both end in SIGNOFF PASS (zero DRC errors,
an LVS match, their rows met on the extracted netlists at every corner, and their
planted faults caught). The last complete sign-off of the whole circuit, on the first
cut, gave 16.33 dBm at tt. The datasheet is `doc/datasheet.rst`, the review table
`doc/design_review.rst` and the record of design failures `doc/failures.rst`.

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
- Magic, which builds the drawn blocks from their scripts in `layout/` (`make layout`
  writes `build/layout/*.gds`), and netgen, which signoff calls for LVS.
- Python 3.11 with NumPy and pytest (`requirements.txt`); `make layout-plots` also
  needs KLayout's Python module (`$PYTHON_EXE`).

Other targets: `make design` prints the closed-form design, `make switch`, `make final`,
`make capbank`, `make dutygen` and `make duty` run one bench at `CORNER` (default tt),
`make corners` runs the trimmed whole circuit at every corner, and `make plots` redraws
the datasheet plots from the run folders of a sign-off run (it also needs matplotlib).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | in | 0 to VDD | carrier clock, 2.4 GHz, 50 % duty |
| EN | in | 0 to VDD | 1 ramps the amplifier on, 0 ramps it off and then holds G low |
| DUTY[3:0] | in | 0 to VDD | duty code, duty at G rises with code |
| CTRIM[2:0] | in | 0 to VDD | capacitance code, capacitance at X rises with code |
| RFOUT | out | about +-2.8 V around 0 | AC-coupled output to the 50 ohm load |
| VDD | supply | 1.71 to 1.89 V | driver supply |
| VDDPA | supply | 1.71 to 1.89 V | drain supply |
| VSS | supply | 0 | ground |

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: the blocks, the coils and the two levels `pewtank_core` and `pewtank` |
| `layout/` | one Magic script a drawn block (`pt_switch`, `pt_capbank`) and the plot renderer |
| `benches/` | ngspice decks of the block benches, the duty bench and the stopped-clock and enable benches |
| `pewtank/` | the closed-form synthesis, the waveform measurements, the `pa` trim bench, the duty sweep and the transient figures |
| `signoff/` | the sign-off configurations (`pewtank`, `pt_switch`, `pt_capbank`), the locked limits and the list of open items |
| `tests/` | unit tests of the synthesis, the measurements, the trim and the bench scripts; `tests/faults/` holds the planted faults |
| `doc/` | datasheet, design review table and the record of design failures |
