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

All figures are from ngspice runs of the schematic, with estimated wire loads and
junction areas, made by `signoff run signoff/pewtank.toml` (benches `pa` and `duty`;
`build/signoff/pewtank/spec/values.csv` marks each as schematic). No block is drawn
yet, so no figure comes from an extracted layout, and the model is not built yet.
Each `pa` figure is taken at the codes that the trim chose at the corner's own
supply, and the peak row simulates those codes at 1.89 V.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| output power (dBm) | at least 16 at tt, 14 elsewhere | 16.33 | 14.56 | 14.48 | 16.73 |
| drain efficiency (%) | at least 30 | 60.9 | 61.7 | 55.1 | 71.8 |
| peak V_ds at 1.89 V (V) | at most 5.0 | 4.83 | 4.84 | 4.87 | **5.77, missed** |
| total DC power (mW) | at most 320 at tt | 138.0 | | | |
| lowest duty at G | at most 0.30 | 0.261 | **0.330, missed** | 0.270 | 0.232 |
| highest duty at G | at least 0.45 | 0.523 | 0.541 | 0.462 | 0.527 |
| smallest duty step | at least 0 | 0 | **-0.106, missed** | 0 | 0.010 |
| model against transistors (dB) | at most 0.5 | not built | not built | not built | not built |
| output over total DC power (%), stretch | at least 30 at tt | 31.1 | | | |
| second harmonic (dBc), stretch | at most -25 | -21.2 | -17.9 | -20.1 | -19.2 |
| trimmed codes (duty, cap) | | 10, 4 | 11, 2 | 15, 2 | 8, 4 |
| VDD and VDDPA power (mW) | | 67.4, 70.6 | 57.7, 46.4 | 58.8, 51.0 | 77.1, 65.5 |

The fixed-seed mismatch run of the duty bench (20 seeds at tt) gives a lowest duty of
0.138 to 0.279, a highest duty of 0.504 to 0.531 and a smallest step of 0 on every
seed. The rows that are missed, and every part not built yet, are listed with their
reasons in `signoff/pending`. The datasheet is `doc/datasheet.rst`, the review table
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
- Python 3.11 with NumPy and pytest (`requirements.txt`).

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
| `benches/` | ngspice decks of the block benches and the duty bench |
| `pewtank/` | the closed-form synthesis, the waveform measurements, the `pa` trim bench and the duty sweep |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the synthesis, the measurements and the trim |
| `doc/` | datasheet, design review table and the record of design failures |
