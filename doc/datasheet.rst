pewtank datasheet
=================

pewtank is an inverse class-E power amplifier for 2.4 GHz on SKY130. A 1.62 mm
nfet_g5v0d10v5 switch in series with a 0.347 nH coil is driven at a trimmed duty
ratio, and a parallel L_P C_P tank behind a 29 pF C_DC sets the drain waveform. A
4-bit duty code and a 3-bit capacitance code are trimmed at each corner, and the
amplifier puts about 16 dBm into 50 ohm from 1.8 V. The switch, the cap bank and the
final stages are drawn; the duty generator and the predriver are simulated from their
schematics.

Every figure below names the run that made it and whether it comes from the Verilog-A
model, the schematic or extracted layout. "Extracted" means the whole circuit with the
extracted switch, cap bank and final stages and the schematic duty generator and
predriver, with the straps' and the bank feed's resistances estimated from the drawn
geometry. The runs are on the sign-off's own benches, all but the last as make targets:

- trim-table run: ``make trim-table``, the ``pa`` bench at every corner and at 1.89 V
  (``doc/trim_table.rst``).
- losses run: ``make losses`` at tt (``doc/losses.rst``).
- model-check run: ``make model-check`` at tt and ss_hot (``doc/model_check.rst``).
- sweeps run: ``make sweeps`` at tt, -40, 25 and 85 C (``doc/sweeps.rst``).
- duty-curves run: ``make duty-curves`` at every corner.
- fixed-code runs: the ``pa`` deck at fixed codes (``pewtank.pa.simulate``): the tt
  codes at -40 C with both supplies at 1.89 V, and the ss_cold codes at ss_cold with VDD
  at 1.71 V and VDDPA at 1.89 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - CLK
     - in
     - 0 to VDD
     - carrier clock, 2.4 GHz, 50 % duty
   * - EN
     - in
     - 0 to VDD
     - 1 ramps the amplifier on, 0 ramps it off and then holds G low
   * - DUTY[3:0]
     - in
     - 0 to VDD
     - duty code; the lowest codes give no pulse at G and no output, and from the first
       code that pulses the duty at G rises with the code (the duty-law plot gives the
       codes with no pulse at each corner)
   * - CTRIM[2:0]
     - in
     - 0 to VDD
     - capacitance code; the capacitance at X rises with the code
   * - RFOUT
     - out
     - about +-2.8 V around 0
     - AC-coupled output to the 50 ohm load
   * - VDD
     - supply
     - 1.71 to 1.89 V
     - drivers; VDD and VDDPA are taken from the same supply; with VDD at 1.71 V under
       VDDPA at 1.89 V the ss_cold codes widen the duty at G to 0.58 and take the peak
       to 4.97 V, past the trim's 4.9 V (fixed-code runs, extracted)
   * - VDDPA
     - supply
     - 1.71 to 1.89 V
     - drain; the same supply as VDD
   * - VSS
     - supply
     - 0
     - ground

The codes are static pins, set from the transceiver's register file. Each part is
trimmed at its own temperature and supply; the trim table's codes hold only at its four
corners, and the tt codes trimmed at 25 C break the 5.0 V peak at -40 C and 1.89 V
(5.05 V, fixed-code runs, extracted). A duty code change while running is allowed but
not glitch-free.

Results
-------

The trimmed whole circuit at each corner's own supply, extracted, from the
trim-table run. The peak is judged with both supplies at 1.89 V and the corner's codes.
The model columns are the Verilog-A model at the same codes and supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 25 C
     - ss_cold, 1.71 V, -40 C
     - ss_hot, 1.71 V, 85 C
     - ff_cold, 1.89 V, -40 C
     - Specification
   * - duty code, cap code
     - 14, 5
     - 15, 2
     - 15, 2
     - 6, 7
     -
   * - duty at G
     - 0.502
     - 0.575
     - 0.513
     - 0.424
     -
   * - output power (dBm), extracted
     - 16.17
     - 15.54
     - 14.38
     - 17.14
     - at least 16 at tt, 14 elsewhere
   * - output power (dBm), model
     - 16.29
     - 15.71
     - 14.57
     - 17.20
     - within 0.5 dB of extracted
   * - drain efficiency (%), extracted
     - 51.7
     - 51.9
     - 52.2
     - 64.4
     - at least 30
   * - drain efficiency (%), model
     - 52.8
     - 48.5
     - 52.4
     - 64.5
     -
   * - peak V_ds at 1.89 V (V), extracted
     - 4.90
     - 4.77
     - 4.69
     - 4.81
     - at most 5.0
   * - VDD, VDDPA power (mW), extracted
     - 75.7, 80.0
     - 70.5, 69.0
     - 68.1, 52.5
     - 85.6, 80.3
     -
   * - total DC power (mW), extracted
     - 155.8
     - 139.4
     - 120.6
     - 165.9
     - at most 320 at tt
   * - output over total DC power (%), extracted
     - 26.6
     - 25.7
     - 22.7
     - 31.2
     - 30 at tt (stretch)
   * - second harmonic (dBc), extracted
     - -25.8
     - -32.5
     - -25.2
     - -20.2
     - -25 (stretch)
   * - whole-circuit runs of the trim
     - 3
     - 2
     - 2
     - 2
     - at most 10

The two stretch rows miss: output over total DC power at tt, because the drivers take
76 mW, and the second harmonic at ff_cold. The other rows of the whole circuit (duty
law, stopped clock, enable) and the blocks' own rows are in the README's results,
from a clean-clone sign-off run.

Operating point
---------------

The closed form (Wang, Foo and He, "Derivation of Closed-Form Design Equations for
Idealized Operation of Inverse Class-E Power Amplifiers at Any Duty Ratio", Section
II) sizes the stage at D = 0.40, 1.8 V and R = 50 ohm with Q_P = 5 (``make design``).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Closed form
     - Circuit
   * - output power
     - 69.1 mW (18.40 dBm)
     - 41.4 mW (16.17 dBm) at tt after trim, extracted, trim-table run
   * - L
     - 0.347 nH
     - 0.347 nH, Q 30 (``pt_coil``)
   * - C (compensating)
     - 1.07 pF
     - part of the bank at X
   * - L_P, C_P
     - 0.663 nH, 6.63 pF
     - 0.663 nH with Q 30, and 1.7 pF of MIM plus the bank (4.32 to 8.19 pF at tt)
   * - duty at G
     - 0.40
     - 0.502 at tt after trim
   * - switch voltage at turn-on
     - 2.13 V
     - 3.2 V when the gate passes the threshold at tt after trim, losses run

Changes from the ideal design
-----------------------------

- The switch is sized by its drain capacitance, not by its on-resistance, because L
  and C_ds raise SW above X by 1/(1 - w^2 L C_ds). At 1.62 mm its C_ds with the drain
  wiring is about 0.84 pF, and R_on is 2.4 ohm at tt and 3.4 ohm at ss_hot.
- With its gate at VDD the switch runs into its knee at the current peak (the model's
  fit at tt gives I_sat = 142 mA against the closed form's 171 mA peak), so it opens
  at tens of mA instead of zero and closes on about 3 V. The output saturates near
  16.3 dBm at tt, and the trim reaches 16 dBm only above the design duty. The trim
  therefore runs at 0.50 to 0.58 at tt and the slow corners, where the switch takes
  about a third of the VDDPA power.
- C and part of C_P sit in a trimmed bank at X. C_DC is only 2.3 ohm at 2.4 GHz, so the
  bank trims the whole shunt capacitance.
- The coils have Q 30, so L_P alone, 300 ohm beside the 50 ohm load, takes about a
  tenth of the VDDPA power.
- The trim takes the most output power whose peak at 1.89 V stays at most 4.9 V and
  whose drain efficiency clears 40 %, 0.1 V inside the 5.0 V row.

Losses
------

The VDDPA power and the total DC power at tt, split by the losses run (extracted, at
the trimmed codes). Every line but the C_ds line is measured from the currents of the
part's own devices, and the drain-side lines close on the VDDPA power to 1e-10 %. The
C_ds line is an estimate: the energy of the drain's junction and wiring capacitance at
the moment the gate passes the threshold (3.2 V on the drain), once a period, taken
from the switch's channel line.

.. list-table::
   :header-rows: 1

   * - Line
     - mW
     - share of VDDPA power (%)
     - share of total DC power (%)
   * - switch channel (R_on and turn-off)
     - 21.23
     - 26.5
     - 13.6
   * - switch C_ds discharged at turn-on
     - 3.63
     - 4.5
     - 2.3
   * - switch straps
     - 0.99
     - 1.2
     - 0.6
   * - series coil L
     - 0.98
     - 1.2
     - 0.6
   * - choke
     - 0.19
     - 0.2
     - 0.1
   * - tank coil L_P
     - 6.90
     - 8.6
     - 4.4
   * - cap bank with its feed
     - 4.37
     - 5.5
     - 2.8
   * - C_DC, C_P and the wiring capacitance
     - 0.00
     - 0.0
     - 0.0
   * - VDDPA pad
     - 0.10
     - 0.1
     - 0.1
   * - harmonics in the load
     - 0.24
     - 0.3
     - 0.2
   * - output at f0
     - 41.40
     - 51.7 (drain efficiency)
     - 26.6 (output over total DC power)
   * - drivers (VDD)
     - 75.74
     -
     - 48.6
   * - sum
     - 155.78
     - 100.0
     - 100.0

The output line equals the pa bench's figures of the same run to the digits shown
(51.7 % and 26.6 %), so both columns add up to the measured drain efficiency and
output over total DC power. The drivers also put 2.7 mW into the switch through its
gate, which stays in their line. At the design duty (duty code 9, cap code 4, 0.41 at
G) the same split gives a drain efficiency of 63.0 % at 15.48 dBm, with 3.8 mW in
C_ds, 5.6 mW in the channel and 5.9 mW in L_P (``doc/losses.rst``).

Model
-----

The model is a Verilog-A switch (``model/pt_switch_model.va``) compiled by OpenVAF. It
carries its own gate drive: a source pulse from its own phase ($abstime) and D,
centred in each period, with smooth edges, drives an internal gate node through the
final stages' output resistance into the gate's capacitance, the channel's charge and
C_gd. The channel follows a knee law, a conductance that grows with the overdrive and
bends over to a saturation current, and the drain carries a depletion junction. The
model sits in a deck with the circuit's own coils, choke, C_DC, tank, load and wiring,
the bank's capacitance and Q at the code as a capacitor with a series resistor, and the
drive chain's VDD current at the code. It gives output power, VDDPA current and VDD
current against both codes and the supply, about 0.3 s a code pair.

Its parameters come from block decks in the same bench, at the same corner, on the
sign-off's header and netlist: the switch's I-V at six gate levels and its
capacitances, the bank's admittance at each code, the final stages' output resistance,
and the drive chain's duty at G, G edges and VDD current at each duty code, with the
switch's drain held at its turn-on level. The source's edges are then set so that the
model's gate has the chain's 20 to 80 % edges. At tt (trim-table run's header and
netlist):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - From
   * - R_on, I_sat, V_t
     - 2.58 ohm, 142 mA, 0.82 V
     - switch I-V, gate at 1.8 V
   * - alpha, knee, g_ds
     - 1.54, 2.38, 18.7 mS
     - same, 2.4 % rms weighted error
   * - C_gs, C_gd, channel
     - 1.39, 0.54, 0.95 pF
     - gate capacitance off and on
   * - C_db
     - 0.15 pF + 0.26 pF (1 + V/0.55)^-0.425
     - drain capacitance, 0.25 to 4.5 V
   * - driver up, down
     - 4.8, 2.1 ohm
     - final stages at 50 mA
   * - source edges
     - 53 ps rise, 79 ps fall
     - G edges of the drive chain, 34 and 31 ps

The model agrees with the extracted circuit within 0.06 to 0.19 dB at the trimmed
codes at every corner (trim-table run, row ``model_agreement``), and within +0.09 to
+0.30 dB at duties near 0.32, 0.40 and 0.46 at tt and ss_hot (model-check run). Its
peak at 1.89 V reads 0.04 to 0.14 V below the transistors' at the trimmed codes, which
is why transistor runs settle the duty code.

Trim
----

pa first runs the model over all 128 code pairs at the corner's own supply and at
1.89 V, and takes the pair of the most output power whose peak at 1.89 V is at most
4.9 V and whose drain efficiency clears 40 %. Transistor runs at 1.89 V then start at
the model's duty code at its cap code and step up while they pass or down while they
break the peak, at most four, because the model can miss the peak by a code or two.
The passing run of the most power is kept and run at the bench's supply. The whole
trim took two or three whole-circuit runs at each corner (trim-table run), against
nine or ten with the direct search before the model.

Sweeps
------

At the tt codes of the trim table (sweeps run, ``doc/sweeps.rst``):

- Supply, 1.71 to 1.89 V on both rails: 15.57 to 16.94 dBm from the model at 25 C
  (15.38 and 16.84 dBm extracted), drain efficiency 49 to 55 %.
- Temperature, -40 to 85 C at 1.8 V: 16.83 to 15.79 dBm from the model (16.72 and
  15.65 dBm extracted).
- Load, 25 to 100 ohm (VSWR 2) at 1.8 V and 25 C: 16.67 dBm at 35 ohm to 14.57 dBm at
  100 ohm from the model (16.38 dBm at 25 ohm and 14.50 dBm at 100 ohm extracted); the
  peak at 100 ohm is 4.87 V extracted at 1.8 V.

Plots
-----

.. image:: plots/waveforms_tt.png

Drain, gate and output at tt at the trimmed codes, extracted (trim-table run).

.. image:: plots/duty_curves.png

Output power and drain efficiency against duty code at each corner's trimmed cap
code: lines from the model, dots extracted (duty-curves run).

.. image:: plots/duty_law.png

Duty at G against duty code at cap code 4 (duty bench of the clean-clone sign-off run,
schematic duty generator and predriver with the extracted final stages, switch and
bank). The lowest codes give no pulse at G and no output: codes 0 to 3 at tt, 0 to 6 at
ss_cold and 0 to 7 at ss_hot, and none at ff_cold (16 less the bench's codes_pulsing of
12, 9, 8 and 16). The first code that pulses gives 0.234, 0.272, 0.289 and 0.217.

.. image:: plots/layout_pt_switch.png

.. image:: plots/layout_pt_capbank.png

.. image:: plots/layout_pt_final.png

The switch, the cap bank and the final stages as drawn (``make layout-plots``). The
duty generator is not drawn on the main line.

The plots are generated by ``make plots`` (``pewtank/plots.py``) from the run folders
named on each, and the layouts by ``make layout-plots`` from the built GDS.
