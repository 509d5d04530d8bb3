Design failures
===============

Each failure met while designing is kept here with its cause and the fix. Figures
are from schematic runs named in each note.

Driver and switch
-----------------

- **Wide devices found no model.** ngspice stopped with "could not find a valid
  modelname" on the final stages and the switch. The kit's widest bin ends at
  1010 um of total width. The devices are now split into instances below that, with
  finger widths (at least 7 um on 1.8 V devices, above 20 um on the switch) that fall
  in the same bin whether the bin is taken per finger or in total.
- **A 2 mm switch broke the C_ds budget.** The switch alone gives about 0.40 fF/um,
  so 2 mm with the drain wiring came to about 0.92 pF against 0.85 pF. The switch is
  now 1.8 mm (``switch`` bench: 0.817 to 0.836 pF over the corners). R_on rose to
  3.04 ohm at ss_hot, which is above the plan's 2.5 ohm and is listed.
- **Narrow pulses died in a four-stage predriver at ss_hot.** At a taper of 3 the
  inner edges took about 90 ps at ss_hot, so a pulse of 0.36 of the period or less
  reached G only as a runt, and the duty shift swung from +0.02 at tt to -0.05 at
  ss_hot. The predriver now has six stages at a taper of about 2.2, which costs
  about 5 mW.
- **The P/N ratio set the duty shift.** Equal ratios of 2.4 shifted the duty by +0.03
  at tt and ff_cold, and a chain with no shift at 0.40 lost 0.33 pulses at ss_hot.
  Stages 3 and 5 now have a ratio of 2.67 and the others 2.4, which leaves a shift
  of -0.015 to +0.016 at a duty of 0.40 (``final`` bench, every corner).
- **A failed measurement kept an old value.** The driver bench now sets every
  measured value to a sentinel before its meas and prints a note instead of a
  figure when a period is not measured.

Trim and tuning
---------------

- **Trimming the cap code for the best drain efficiency cost the output power.** In
  whole-circuit runs at tt with duty code 13 and the first-cut duty generator
  (schematic, cap codes 0 to 7), drain efficiency peaked at 67 % near cap codes 1 and
  2, where the output power was only 15.5 to 15.9 dBm and the peak V_ds was highest.
  Output power peaked at 16.3 dBm near codes 4 and 5 with 54 to 60 % efficiency.
  The trim now takes the cap code of the most output power among codes whose drain
  efficiency clears 40 %, then sets the duty code against the peak. The
  efficiency row's limit of 30 % keeps its margin.
- **C_P of the plan left the tank detuned.** With the bank at about 5.8 pF at its
  midpoint, the tank's 3.25 pF first guess put the drain efficiency at 20 to 49 % over
  cap codes 2 to 6 at tt. C_P is now 1.7 pF, the closed form's C_P + C less the
  bank's midpoint and the wiring at X and RFOUT.
