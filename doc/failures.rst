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
