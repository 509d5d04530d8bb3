pewtank datasheet
=================

pewtank is an inverse class-E power amplifier for 2.4 GHz. A 1.62 mm
nfet_g5v0d10v5 switch in series with a 0.347 nH coil is driven at a trimmed duty
ratio, and a parallel L_P C_P tank behind a 29 pF C_DC sets the drain waveform. A
4-bit duty code and a 3-bit capacitance code are trimmed per corner by the ``pa``
bench. The figures below the design point are from the last complete sign-off run,
on the first cut (schematic, 1.8 mm switch, RC soft start). Since then the soft start
has moved into a header that ramps the final stages' rail, and the switch and cap
bank are drawn; the figures of the reworked circuit are in the README, and no figure
comes from a model.

Design point
------------

The stage is sized from the closed form of Wang, Foo and He ("Derivation of
Closed-Form Design Equations for Idealized Operation of Inverse Class-E Power
Amplifiers at Any Duty Ratio", Section II) at D = 0.40, 1.8 V, R = 50 ohm and
Q_P = 5. ``make design`` prints it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Closed form
     - Circuit
   * - phi, beta
     - -7.21 deg, 1.460
     -
   * - output power
     - 69.1 mW (18.40 dBm)
     - 43 mW (16.33 dBm) at tt after trim
   * - L
     - 0.347 nH
     - 0.347 nH, Q 30 (``pt_coil``)
   * - C (compensating)
     - 1.07 pF
     - 0.95 pF fixed MIM in the bank
   * - L_P
     - 0.663 nH
     - 0.663 nH, Q 30
   * - C_P
     - 6.63 pF
     - 1.7 pF MIM plus the bank (3.98 to 7.65 pF at tt)
   * - peak switch voltage
     - 4.43 V (4.65 V at 1.89 V)
     - 4.36 V at tt (4.83 V at 1.89 V) after trim
   * - switch voltage at turn-on
     - 2.13 V
     -
   * - switch rms current
     - 71 mA
     -

Changes from the ideal design
-----------------------------

- The switch is a real device with R_on and C_ds. It is sized by C_ds, 0.83 pF with
  its drain wiring at tt, because L and C_ds raise SW above X by 1/(1 - w^2 L C_ds).
  That leaves R_on at 2.1 ohm at tt and 3.0 ohm at ss_hot.
- C and part of C_P sit in a trimmed bank at X. C_DC is only 2.3 ohm at 2.4 GHz, so
  the bank trims the whole shunt capacitance. The tank's C_P is 1.7 pF, which is the
  closed form's C_P + C less the bank's midpoint and the wiring.
- The coils have Q 30, so L_P alone, 300 ohm in parallel with the 50 ohm load, takes
  about a seventh of the output power.
- The trim picks the cap code for output power, not for drain efficiency, and the
  duty code for the most power whose peak V_ds stays below 4.75 V scaled to 1.89 V.
  The drain efficiency peaks at lower cap codes, where the output power is 0.5 to
  0.8 dB lower and the peak V_ds higher.
- The duty at the switch gate runs higher than 0.40, because the losses pull the
  peak down and leave room for more duty under the peak limit.

Losses
------

The drain efficiency is the fundamental output power over the VDDPA power. The
VDDPA power that does not reach the load goes into these losses, estimated from the
switch bench and the closed-form currents at tt:

.. list-table::
   :header-rows: 1

   * - Loss
     - Estimate at tt
     - Basis
   * - tank coil L_P, Q 30
     - about 8 mW, 0.67 dB of output power
     - R_p = 300 ohm against 50 ohm
   * - switch R_on, 2.1 ohm
     - about 11 mW
     - 71 mA rms in the switch (``switch`` bench)
   * - C_ds discharged at turn-on
     - about 4.6 mW
     - 0.5 C_ds v^2 f from 2.13 V
   * - coil L and the choke, Q 30
     - about 1 mW
     - 0.17 ohm at 71 mA rms, choke R_p 6.8 kohm
   * - bank switches
     - about 5 mW
     - 0.22 VA of reactive power at X over the bank's Q of 45 at code 4
   * - harmonics at RFOUT
     - about 1 % of the output power
     - second harmonic about 21 to 24 dB down

The driver's VDD power, about 67 mW at tt, is not in the drain efficiency. It is in
the total DC power and in the stretch figure of output over total DC power.

Results
-------

The trimmed whole circuit at each corner, from the ``pa`` bench of a sign-off run
(schematic). The table of every row is in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (duty, cap)
     - Duty at G
     - Output power
     - Drain efficiency
     - VDD, VDDPA power
     - Peak V_ds, whole run
   * - tt, 1.80 V, 25 C
     - 10, 4
     - 0.442
     - 16.33 dBm
     - 60.9 %
     - 67.4 mW, 70.6 mW
     - 4.36 V (4.83 V at 1.89 V)
   * - ss_cold, 1.71 V, -40 C
     - 11, 2
     - 0.361
     - 14.56 dBm
     - 61.7 %
     - 57.7 mW, 46.4 mW
     - 3.94 V (4.84 V at 1.89 V)
   * - ss_hot, 1.71 V, 85 C
     - 15, 2
     - 0.431
     - 14.48 dBm
     - 55.1 %
     - 58.8 mW, 51.0 mW
     - 3.63 V (4.87 V at 1.89 V)
   * - ff_cold, 1.89 V, -40 C
     - 8, 4
     - 0.423
     - 16.73 dBm
     - 71.8 %
     - 77.1 mW, 65.5 mW
     - 5.77 V

At ff_cold the peak misses the 5.0 V row. The start-up transient of the present soft
start sits 0.4 to 0.5 V above the settled peak at every code there, so no trim can
meet the row until the soft start is reworked.

Block figures (schematic, block benches at each corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - switch R_on (ohm)
     - 2.15
     - 1.99
     - 3.04
     - 1.47
   * - switch C_ds with wiring (pF)
     - 0.827
     - 0.829
     - 0.836
     - 0.817
   * - switch gate charge (pC)
     - 5.67
     - 5.17
     - 5.13
     - 6.19
   * - G rise, fall, 20 to 80 % (ps)
     - 33.8, 28.9
     - 38.7, 30.3
     - 38.5, 35.2
     - 29.3, 21.5
   * - driver VDD power at duty 0.40 (mW)
     - 63.6
     - 54.4
     - 55.7
     - 70.8
   * - bank capacitance, code 0 to 7 (pF)
     - 3.98 to 7.65
     - 4.37 to 8.60
     - 4.39 to 8.57
     - 3.57 to 6.76
   * - bank Q, lowest code
     - 35.9
     - 34.6
     - 22.8
     - 58.8
   * - limiter on-time, clock stopped high (ns)
     - 0.466
     - 0.662
     - 0.662
     - 0.337

Plots
-----

.. image:: plots/waveforms_tt.png

.. image:: plots/duty_law.png

Both plots are generated by ``make plots`` (``pewtank/plots.py``) from the run
folders of a sign-off run, and the run is named on each plot.
