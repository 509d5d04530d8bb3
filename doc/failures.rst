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

- **The drawn switch's drain wiring broke the C_ds budget.** The first drawing kept
  1.8 mm with the kit generator's metal 1 on every strip, and its drain wiring
  extracted at 0.29 pF, so C_ds was 1.004 pF at ss_hot against 0.85 pF (``switch``
  bench on the extracted netlist). The drain strips now carry no metal 1 and are
  tapped up to metal 3 lines under a metal 4/5 strap, which cut the wiring per um by
  about a quarter, and the switch is 1.62 mm (2 rows of 36 fingers). C_ds is now
  0.824 to 0.842 pF extracted, and R_on rose to 2.39 ohm at tt and 3.39 ohm at
  ss_hot.
- **The switch's straps cost output power.** With 0.14 ohm estimated on each side,
  a whole-circuit run at tt at the trimmed codes gave 15.98 dBm, and 16.05 dBm with
  the source side at 0.07 ohm. The source straps along the guard rings and the left
  bus now carry metal 2 to 5, and the coil bus is 8 um wide. A one-dimensional ladder
  over the drawn geometry at the kit's typical sheet and via resistances gives
  0.066 ohm in the source and 0.123 ohm in the drain (it gave 0.127 and 0.136 ohm on
  the earlier drawing). C_ds rose by 5.1 fF to 0.847 pF at ss_hot (``switch`` bench,
  extracted), 3 fF under the budget. Source pick-ups along the strips on metal 2 were
  tried first and gave 0.880 to 0.899 pF, because the lines sit between the drain's
  metal 3 lines for the whole finger.
- **R_on of 2.5 ohm at ss_hot is out of reach at the C_ds budget.** Three attempts,
  each judged with the ``switch`` bench on the extracted netlist at ss_hot: the
  generator's metal on every strip gave 1.004 pF and 3.04 ohm at 1.80 mm, 0.855 pF
  and 3.59 ohm at 1.53 mm, and 0.806 pF and 3.82 ohm at 1.44 mm; the drain taken up
  to metal 3 and a metal 4/5 strap gave 0.842 pF and 3.39 ohm at 1.62 mm (kept);
  15 um fingers under the same strap gave 0.848 pF and 3.34 ohm, because the drain
  wiring per um of width did not change. The device alone is 0.398 fF/um at ss_hot,
  so 2.5 ohm needs 2.19 mm and 0.873 pF before any wiring.
- **The extracted cap bank was too slow.** Magic's extraction gives every finger of
  the bank switches as a device of its own, so 5 um fingers gave 2,380 devices, and
  one corner of the ``capbank`` bench took about 15 minutes and 3.8 GB. The switches
  now have 25 um fingers (476 devices): a bench corner takes 1 min 46 s and 0.81 GB,
  and ``signoff run signoff/pt_capbank.toml -j 2`` took 8 minutes. In a schematic
  sweep, finger widths from 5 to 100 um left the lowest Q at 20.6 to 20.8. In the
  whole circuit Magic's netlist still tripled a run (23.1 against 7.8 s for 10 ns at
  tt). The whole circuit now simulates each drawn block from ``layout/extract.tcl``, a
  flat Magic extraction in which fingers and MIM units between the same nets are
  merged into one device with the mean junction areas and the kit's mismatch scaling.
  The ``capbank`` bench at tt gives the same figures to five digits from it as from
  the signoff extraction, and a whole-circuit run at tt with the extracted switch and
  bank takes 29 s of CPU time against 40 s before with the bank's schematic.
- **Wider fingers would have hidden resistance in the stripes.** With metal 1 on 40 %
  of each source and drain stripe, the rest of the stripe ran on local interconnect,
  about 11 % of the on-resistance at 5 um fingers and unseen by a capacitance-only
  extraction, and it grows steeply with finger width. The stripes now carry
  alternating 2.5 um bands of metal 1 and 2. Bands of 1.25 um added 60 fF a cell from
  F to VSS and were not taken.
- **The bank's Q fell to 11.6 with its wiring.** The X and VSS buses were fed from one
  end and were short (0.35 and 0.63 ohm end to end). They are now fed at the middle of
  the row, taller and on more metal, with a wide strap for the fixed capacitor and
  stacked cell spines. The wiring left between the feed points and the cells at code
  7 is 0.012 ohm in X and 0.020 ohm in VSS at the high sheet resistance, kept as
  resistors in the ``capbank`` bench and in ``pewtank_core``, and the lowest Q is
  20.39 at ss_hot (``signoff run signoff/pt_capbank.toml``, extracted). The stripes'
  local interconnect and contacts, about 0.009 ohm more at code 7, are in neither, and
  a scratch extraction with resistance gave 17.9, so the margin is thin.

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

Whole circuit
-------------

- **The extracted bank moved the tuning by 0.77 pF.** The drawn bank's wiring raised
  its code 0 from 3.34 to 4.32 pF and its midpoint from 5.48 to 6.25 pF at tt
  (``capbank`` bench, schematic against extracted). At duty code 14 at tt the best
  output power moved from cap code 5 to code 3. C_P is now 0.93 pF instead of 1.7 pF,
  which put the best power back at cap code 5 (16.17 dBm, whole-circuit runs at the
  fixed codes). The trim then chose cap codes 3 at the ss corners, 6 at tt and 7 at
  ff_cold, one code above the schematic bank's choices, because its merit credits the
  lower peak of a higher cap code while the duty code is already at its top.
- **The trim's peak scaled with the supply underestimated the 1.89 V peak.** At tt
  the codes chosen for 4.90 V scaled from 1.80 V gave 5.06 V when simulated at
  1.89 V, and at ss_cold 4.61 V scaled from 1.71 V gave 5.20 V, because the duty at
  G grows with the supply and the start-up transient grows with it. The search now
  aims at 4.75 V scaled, and where the corner's supply is below 1.89 V its last run
  simulates the chosen codes at 1.89 V and steps the duty code down if that run
  passes 4.9 V.
- **The start-up transient sets the whole-run peak.** At ff_cold and 1.89 V with
  duty code 9 and cap code 4, the peak of v(SW) reached 5.82 V during start-up
  against a settled 5.36 V, and even duty code 0 reached 5.15 to 5.4 V. The soft
  start of the first-cut duty generator widens the pulse from nothing to its coded
  width in about 4 ns at ff_cold and 6 ns at tt, far faster than the 240 MHz feed
  resonance settles. The trim then chases the start-up peak down to the lowest
  codes. Not fixed yet: the soft start and its ramp are being reworked, and the
  rows that miss because of it are listed in ``signoff/pending``.
- **The duty generator drifts after EN rises.** At ff_cold and 1.89 V with duty
  code 0, the duty at G falls from 0.21 to 0.09 over 30 ns even with an ideal supply,
  and at ss_cold with duty code 8 every third pulse is lost once the VDD bond wire
  (0.5 nH against the driver's 43 pF) is in the bench. With an ideal VDD the same
  ss_cold code gives a steady 0.35. Not fixed yet, listed with the soft start.
- **The trim chose the cap code before the duty code.** The cap code was taken at
  duty code 8, where the peak row does not bind, and the duty bracket then had to
  drop to code 3 with it. In the ``pa`` bench at tt (schematic with the extracted
  switch) the trim chose cap code 2 and gave 15.02 dBm. Whole-circuit runs of the
  same deck at duty code 3 gave 14.71, 15.02, 15.26 and 15.28 dBm at cap codes 1 to
  4, with the peak at 1.80 V falling from 4.31 to 3.84 V, so the bank moves the peak
  as much as the power. The trim now brackets the duty code with the bank at its
  midpoint and chooses the cap code at that duty among codes that keep the peak.
- **Two intermediate trims chose badly.** Bracketing the duty code with the bank at
  its midpoint failed at ss_hot, where cap code 4 is detuned (30.8 % drain
  efficiency at duty code 8), so every run fell below the efficiency floor and the
  trim kept 12.33 dBm. Crediting a lower peak by the square of the peak then chose cap
  code 6 at tt and 15.58 dBm, because along the duty code power grew only about 0.4 dB
  for each dB of peak. The trim now picks the cap code at duty code 8 with that 0.4
  and tries the neighbouring codes after the bracket. The first runs with 55 ns to
  settle also stopped, because the measured window ended on the run's last time
  point, and the run now ends 20 ps later.
- **The duty at G follows the supply.** In the ``pa`` bench at tt the trimmed duty
  code 3 gave 0.396 at G at 1.80 V and 0.458 at 1.89 V, so the peak row at 1.89 V
  forces a low code and costs output power at the corner's own supply. The
  ``dutygen`` bench at tt puts 0.034 of this in the duty generator (code 3 gives 0.387
  at P at 1.80 V and 0.421 at 1.89 V, code 0 gives 0.181 and 0.291) and the rest in
  the driver chain. Probed at code 0, the starved path's delay over the fixed path's
  fell from 91.6 to 77.9 ps, because the legs' current grows faster than the swing
  they discharge, and the output stage's falling delay grew by 16 ps, because a
  wider pulse at B takes the NAND's output further down. At ss_cold the supply is
  barely above the two thresholds, so B's sense inverter rises slowly (101 ps at
  1.71 V) and its delay follows the supply as well. Feeding the starved path's bias
  from a poly resistor, taken with the duty law's retune, brought the shift at tt to
  -0.011 (``pa`` at tt, duty code 14). A study in a scratch copy of the earlier law
  went further: a constant-gm reference for both leg biases, with a start-up, and a
  low-threshold PMOS in B's sense inverter held the duty at G within +0.016 between
  the corner's own supply and 1.89 V at every corner, against up to +0.157, but it
  lost code 2 at ss_hot, doubled the mismatch spread at tt code 3 (0.373 to 0.397 at
  P over four seeds) and let the bias take 150 to 200 ns to settle after power-up at
  ss_hot. It has not been carried onto the retuned law.
- **A trim run without pulses stopped the bench.** A code that swallowed every pulse
  left VDDPA idle, and the bench exited on the zero supply power. Such a run now
  reads as zero drain efficiency, so the trim never chooses it and steps the duty
  code up.
- **1 ps time steps doubled the run time.** ngspice takes the transient's print step
  as its largest step, so ``.tran 1p`` forced 36,000 points in a 35 ns run (94 s
  at tt). At 2 ps every figure moved by less than 0.3 % and the run took 44 s.
- **Unit legs as separate instances halved the simulation speed.** pt_duty gave each
  of its 58 stretch legs, 33 fixed legs and 23 starved legs, and pt_final each header
  instance, current source unit and MIM unit, an instance of its own, 532 instances
  in the two blocks. Every group of equal units in parallel is now one instance with
  ``m`` and ``mult`` (160 instances), and the kit scales its mismatch by ``mult``, so
  the group's draw keeps the spread of the sum of its units. A 10 ns whole-circuit
  run at tt fell from 19.8 to 9.3 s with waveforms equal within 0.2 nV. A larger
  time step was tried too: at a 6 and a 10 ps largest step a 50 ns run at tt moved
  the duty at G by 0.005 and 0.009 and read the peak 2.5 and 3.5 % low, so the
  3 ps step stays.
- **The soft-start ramp moved the duty in both directions.** In the first-cut duty
  generator the ramp drives the cascode between the starved node and its current
  legs. As the ramp rises, the node under the cascode charges higher and must be
  discharged first, so the duty rises and then falls with the ramp voltage, and the
  ramp's slow tail (about 6 ns time constant) gives the steady drift seen above. A
  rework that moved the soft start into a charge-pump delay lock, with a local 12 ohm
  and 54 pF supply filter for the generator, removed the drift and the pulse skipping
  in single whole-circuit runs, but left only the top four or five codes pulsing at G
  at ss_cold and ss_hot and failed the output-power row at ss_cold (13.0 dBm), so it
  was not taken. The lock's operating point shifted with small loads on the clock
  nodes, which is where the next attempt has to start.

Duty generator and soft start
-----------------------------

- **The stretch stage closed the precharge window at ss_cold.** With the ramp gone
  from the delay path, ``dutygen`` at ss_cold still lost its pulses and tripped the
  limiter every few ns. The stretch stage delays clk_wide's falling edge by its
  own discharge time, which at ss_cold came to nearly half a period, so clk_wide
  dipped only to 0.3 V for about 100 ps and the fixed and starved nodes never
  precharged. A and B then stayed high and P stayed high until the limiter
  tripped. Larger bias decoupling (1.8 pF) did not help. The stretch stage now
  has 58 legs instead of 39.
- **The duty law could not span every corner.** Without the stretch stage the law
  was clean and monotonic at every corner but the duty at P fell to 0.19 at
  ss_cold code 15 and rose to 0.47 at ff_cold code 0. A fit of duty against
  1/(leg count) showed that no choice of fixed legs and binary weights met duty
  at most 0.30, at least 0.45 and steps of at most 0.05 at all four corners, with
  the leg current about three times lower at ss_cold than at ff_cold. Three changes
  to the spread were tried on ``dutygen``: a resistor-fed bias ((VDD - V_GS)/R)
  made ss_hot worse (top code 0.367); a V_GS/R reference had too little headroom
  at 1.71 V and settled with 0.2 V across its resistor; weaker precharge devices
  lost the precharge against the always-on legs. What worked is the stretch stage
  kept at 58 legs, whose delay grows at the slow corners and lifts their duty, with
  eight always-on legs and twice the leg current (bias PMOS 5.8 um).
- **Narrow pulses still die in the driver at the ss corners.** In the ``duty``
  bench (whole circuit, schematic) at ss_cold, codes 0 to 6 give no pulse at G
  although ``dutygen`` shows P pulsing from code 4 (duty 0.10 at P), and code 7
  pulses only in some periods. The duty at G is 0.04 to 0.08 below the duty at P
  at ss_cold and ss_hot, and 0.01 above it at ff_cold, because the leading edge of
  a pulse runs through the slower devices of every stage. At ss_hot the top code
  reaches 0.446 at G, just under 0.45. Half a unit more on D3 lifted it to 0.454
  but moved the first code that reaches G at ss_hot to 0.315, above 0.30, so it
  was not kept.
- **The predriver could not both pass short pulses and keep the duty shift.** In
  the ``final`` bench at ss_hot, a P duty of 0.30 gave no pulse at G with six stages.
  Stages 7 and 8 alone widen a pulse by 0.03 to 0.06 at a duty of 0.40, while every
  inverter chain tried (4 to 12 stages, ratios 2.6 to 5, skews, LVT devices,
  coupling capacitors) narrowed short pulses faster than long ones, so a chain that
  passed 0.25 at ss_hot gave 0.456 or more at 0.40. The predriver now has eight
  stages at a taper of about 1.8, with a small second stage. The narrowest P duty
  that reaches G at ss_hot moved from 0.33 to 0.30, the shift at 0.40 is +0.011 to
  +0.024 over the corners, and the driver takes 59.3 mW at tt. In the ``duty`` bench
  the first code that reaches G at ss_hot went from 0.327 to 0.286. At ss_cold it
  stayed at 0.317, because the duty generator's own P is a runt at code 4 there.
- **G's rise at ss_hot is set by stages 7 and 8.** With an ideal Q it is 44.0 ps
  against 40 ps. One size step up on both stages gave 39.3 ps, but moved the duty
  shift to -0.050 at 0.40, lost 0.30 pulses at ss_hot and raised the tt driver power
  to 68.3 mW, so it was not taken.
- **LOW had the wrong sense.** The first pt_final drove LOW from one inverter on its
  sense node, so LOW read VDDG as up when it was down and RUN never rose (tt run of
  the whole circuit with VDDG at 0 throughout). LOW now has a second inverter.
- **The header ramp started 16 ns late.** HG has to fall by the header's threshold
  before VDDG moves, and with the Miller capacitor and the header's C_gs that took
  16 ns at 330 uA at tt. While LOW is high, a current five times the ramp's now
  takes HG through the dead band, so VDDG starts within about 3 ns and steps to
  about 0.8 V at tt (LOW falls near 0.65 V), close to the switch's threshold, before
  the slow ramp takes over.
- **The ramp's tail moved the duty and output for 20 ns.** In deep triode the
  header needs a large gate swing for the last tens of mV, so VDDG crept up until
  45 ns at tt and the duty at G drifted with it. HG is now pulled to ground once it
  is below about 0.65 V. The first version of that detector tripped near 1.1 V, on
  the ramp's plateau, so the ramp ended within 5 to 7 ns and the start-up peak at
  ff_cold reached 6.40 V at duty code 8 (5.54 V with the slow ramp).
- **G was held high in the middle of the ramp.** With stage 7 on VDDG, B rose only to
  VDDG's height, and near 1 V stage 8 could not pull G down in the short low phase of
  the high codes, so G sat near VDDG for 1.2 to 4.9 ns (``stopclk_high`` at ff_cold and
  ss_hot, 1.89 V). Stage 7 now runs from VDD, and G pulses at every height of the
  ramp. The longest G pulse is now 0.35 ns at ff_cold and 0.55 ns at ss_hot.
- **Pulses resumed on a half-discharged VDDG.** Pulses were allowed whenever RUN was
  high or VDDG was not down, so a clock that came back pulsed at part of VDDG and
  kicked X. After RUN falls they now go on only while EN is low.
- **The pull-down and re-arm were slow.** A 20 um pull-down against a 1.3 mA pull-up
  took about 24 ns to bring VDDG down at ss_hot, RUN came back 15 ns after the clock
  resumed, and the power 40 ns later was 1.9 dB low. A 160 um pull-down and twice the
  pull-up bring it to 0.22 dB.
- **The fast start stepped VDDG to about 1 V.** Ended by LOW, it rang the feed
  resonance. A small replica of the header now ends it once the header conducts.
- **G's rise lost 5.5 ps to the header.** The header's drop and VDDG's dip at each
  edge took the rise at ss_hot from 38.2 ps on an ideal rail to 44.9 ps. A 3 mm
  header, a 240 um stage-7 NMOS and about 100 pF of thin-oxide decoupling on VDDG
  give 39.1 ps (``final`` bench, schematic). The driver supply at tt rose to 69.3 mW
  against the 65 mW budget.
- **The limiter was too long at ss_cold.** Gate delays dominate there, and the stopped
  clock gave a 0.83 ns pulse at P. The limiter's RC is now 6 squares and 2 x 2.4 um,
  for 0.63 ns.
- **VDDG settles later at the ss corners.** At 1.71 V it reaches 99 % only near 47 ns
  after EN rises, so with a 45 ns hold the duty bench read 15.0 % of VDD at ss_hot and
  14.5 % at ss_cold against the 1 % row. The benches now settle for 55 ns (``pa`` and
  the transient benches) and hold code 0 for 60 ns (``duty``). The ramp rate varies
  about 1.8 times between ff_cold at 1.89 V and ss at 1.71 V, from the resistor and
  MIM corners, the reference's temperature coefficient and the supply, so a rise of at
  least 16 ns at ff_cold and settling by about 35 ns at ss cannot both be met with the
  resistor reference. A switched-capacitor reference clocked from the drive would tie
  the rate to a MIM ratio and the clock, and is not built.
- **A restart overshoots the steady peak at ff_cold.** With the switch off the choke
  rings with X for tens of ns, and every restart's ramp meets that ring. At ff_cold and
  1.89 V with duty code 3 the steady peak is 5.67 V, and the restarts reach 5.68 V
  (``enable``), 5.81 V (``stopclk_low``) and 5.99 V (``stopclk_high``). Three
  attempts at the ramp current (6, 7 and 8 units) left the clock-high restart 0.22 to
  0.32 V above the steady peak. With the codes that the trim now picks at ff_cold
  (duty 6, cap 6) the steady peak is 4.82 V and the restarts reach 4.96, 5.14 and
  5.36 V (clean-clone sign-off run, schematic). Not fixed yet.
- **Tried and dropped in the soft start.** A switched-capacitor ramp reference whose
  NMOS dump switch did not pass charge near 0.9 V, which inverted the corner spread.
  A higher snap threshold, which fired mid-ramp and gave 7.07 V at ff_cold. A doubled
  fast-start current, which gave a 12 ns rise at ff_cold.
- **P was a runt at the slow corners.** With 3 um NAND devices in a three-high stack,
  an 85 ps overlap of A and B gave only a 0.5 V runt at P at ss_hot. With 8 um NMOS and
  3 um PMOS in the pulse gate, P reaches full height down to a duty of about 0.23
  there (``dutygen`` bench, schematic).
- **The predriver's last stage killed narrow pulses.** The old taper ended in a stage 8
  at a fanout of 3.7 into pt_final, which lost pulses at P below about 0.28 at ss_hot.
  An even taper of 1.83 up to stage 7 passes 0.26, and the driver takes about 6 mW
  more at tt.
- **The law spread across the corners.** With the starved path's bias fed from a PMOS
  at full drive, the starved path slowed more than the stretch at ss_cold and fell
  several codes behind tt. The path bias is now fed from a poly resistor, while the
  stretch keeps its PMOS feed, and code 15 lies within about 0.06 across the corners.
  Twelve always-on legs and 50 stretch legs put the first live code below 0.30 at
  every corner, so the step up to it is never counted.
- **The chain amplifies the duty step at ss_cold.** The step at P stays at 0.03 to
  0.04, but the chain from P to G widens a pulse by +0.021 below a duty of about 0.40
  and +0.038 above it, so the largest step at G touching 0.30 to 0.45 is 0.0575 at
  ss_cold against 0.05 (``duty`` bench, schematic, before the final stages' rework).
  Three attempts are recorded: this law (0.0575), the stretch bias as a 1.8 um PMOS
  and a 60 um resistor (0.0559, run at ss_cold only), and a 2.5 um stage-1 NMOS in the
  predriver (0.058, which lifted the lowest duty at ss_hot to 0.309).


Drawn final stages
------------------

- **The generator's metal 1 put G beside VDDG and VSS.** The kit generator runs metal 1
  along every finger, so the first drawing of stages 7 and 8 gave G 361 fF of wiring
  and a 40.5 ps rise at ss_hot. Metal 1 and its vias now sit only in each finger's own
  net band, which took G to 201 fF and the rise to 38.8 ps (fall 36.1 ps, ``final``
  bench, ``signoff run signoff/pt_final.toml``, extracted). The stages were not
  resized.
- **The fast start ran on with the drawn detector.** The header replica's node DET
  carries about 35 fF of drawn wiring, 12 fF of it to DET_B, against about 2 fF in
  the schematic. With a 1/3000 replica and a 3 uA sink it rose late, the fast start
  kept pulling HG, and VDDG's 10 to 90 % rise fell to 9.7 ns at ff_cold and 16.7 ns at
  ss_cold (``pa``, extracted final stages, trimmed codes). Whole-circuit runs on the
  schematic with 35 fF added on DET gave 11.0 ns at ff_cold, which located it. A
  replica of 1/300 with a 5 uA sink, tripping near 1.6 mA of header current, gives
  16.8 ns at ff_cold and 28.7 ns at ss_cold (``pa``, extracted).
- **Sizes the generators refuse.** The MIM generator stops at 30 um, so the two
  31.6 um ramp units became four of 22.35 um (4 pF as before). Header fingers of
  7.8125 um are off the 5 nm grid, so the header is 40 fingers of 6.25 um a device.
  The poly generator clamps the length to 1.65 um, so the damping resistor is 26.5 um
  wide to keep 3.0 ohm.
- **Magic writes large areas with a scale suffix.** ``as=2.07751k`` stopped the
  merging in ``layout/extract.tcl``, which now reads the suffixes.
- **LOW followed VDDG late after a stopped clock.** SENSE carries about 65 fF of drawn
  wiring, 26 fF of it to SENSE_B, against a few fF in the schematic, and its 0.42/4 um
  pull-up left LOW about 30 ns late. The restart then missed its recovery entirely
  (-93 dB at ss_hot, -13 dB at ff_cold, ``stopclk_low`` at 1.89 V, extracted final
  stages). Three attempts:

  - the sense pair at four times the current (LVT 8/0.5 um, pull-up 0.42/1 um):
    ff_cold recovered (-0.14 dB), ss_hot gave -39.9 dB;
  - the pull-up at 1/0.5 um, which keeps the static trip near 0.65 V at tt, ff_cold
    and ss_hot (a DC sweep of the pair alone) and brings LOW within a few ns of the
    trip: -4.3 dB (clock held high) and -5.0 dB (held low) at ss_hot, kept;
  - 64 and 80 ramp-down units instead of 48, in scratch runs of ``stopclk_low`` at
    ss_hot: LOW rose only 1 ns earlier.

  With the same sizes in the schematic, LOW rises at 78.8 ns, while VDDG is still at
  0.36 V, and the ramp restarts from there, so the output is back within the 40 ns.
  Drawn, LOW rises near 82 ns at 0.15 V, HG has risen further from the header's dead
  band, and the ramp-up from there takes about 30 ns at ss_hot. The rows stay open.

Drawn duty generator
--------------------

The duty generator has been drawn and retuned for its drawn wiring on the branch
``draw-duty``, where ``signoff run signoff/pt_duty.toml`` ends in SIGNOFF PASS and the
whole-circuit duty bench meets every duty row but ``duty_step`` at ss_cold (0.0641).
It is not on the main line yet, because its extracted netlist makes a whole-circuit
run 3.5 times slower (last note below).

- **The first drawing stopped the generator.** Channel tracks, one a net, and drops
  from the bottom of each row put 16 to 53 fF on every fast node against the 1 to 4 fF
  that the schematic was tuned with. clkb reached only about 1.6 V, the paths failed to
  precharge, the limiter tripped, and at ss_cold RUN never rose (``dutygen`` bench,
  extracted). Devices are now aligned to the top of their row under its channel, the
  timing row runs in signal order with the clock watch next to the spine, and the fast
  nodes carry 7 to 26 fF (``signoff extract signoff/pt_duty.toml pt_duty``). A 12 um
  PFET's own strips carry about 3.5 fF a drain, so a few fF is out of reach with the
  kit's generated devices.
- **The retune for the drawn loads.** The wiring adds about what the 2 um MIMs of the
  stretch, fixed, starved and limit nodes gave, so those capacitors are gone. The clock
  buffer, stretch inverter and clk_wide driver are stronger (6/3 and 12/6 um), the path
  inverters are 6/3 um and the pulse gate's pull-ups 5 um, since pulse_b rose about
  100 ps after A and B fell at ss_cold and the limiter was not reset between pulses.
  The path bias resistor went from l 14 to 7.5 um and the stretch bias PMOS from 2.6
  to 3.25 um to lift the law, and the limiter resistor is 9 um, since at 3.5 um the
  limit node reached 1.4 V inside a normal pulse at ss_cold.
- **Shared leg nodes made the duty depend on the previous code.** Nodes shared by
  many unit legs carried 45 to 175 fF of array wiring, so codes 5 and 9 read lower than
  codes 4 and 8. Every unit leg now has a node of its own.
- **Code lines beside the bias lines flattened the top of the law.** On the spine D1
  ran beside the stretch and path bias lines (2.9 and 6.1 fF), so each rise of D1
  lifted the biases by 4 to 8 mV for several ns, longer than a code is held, and at
  ss_cold codes 13 and 14 read 0.5576 and 0.5568 at G (``duty`` bench). With the code
  lines moved between pulse_en and trip_b (0.6 fF or less to either bias) codes 12 to
  15 give 0.543, 0.553, 0.561 and 0.569 there.
- **The drawn generator is too slow to simulate in the whole circuit.** Each unit leg
  has a node of its own, so its 236 leg devices cannot be merged, and its extraction
  holds 331 devices and 1,434 capacitors. One whole-circuit run at tt takes 117 s of
  CPU time against 33 s with the schematic generator (``layout/extract.tcl`` netlist,
  the same codes and results within 0.01 dB). Dropping the 1,100 capacitors under
  0.5 fF (100 of 4,435 fF) gave 80 s, and no capacitors at all 89 s, so the devices
  set the time. With it the sign-off would take about 300 CPU minutes against the
  budget of 200.

Model and trim
--------------

- **The model read the peak 0.25 V low at high duty.** The first switch model charged
  its gate through the driver's resistance into one constant capacitance, the mean of
  the gate's on and off values. Against the transistors at 1.89 V at tt (direct-trim
  runs at fixed codes) its output power was 0.15 to 0.25 dB high and its peak 0.23 to
  0.26 V low at duty codes 12 to 15, and its drain rose early while the gate fell. The
  channel's charge, about 1.0 pF of gate capacitance on less off, couples the gate to
  the drain only while the channel reaches the drain, and that Miller charge holds the
  drain down through the turn-off and lifts it through the turn-on. The model now
  splits the channel's charge between its two ends, each half following the overdrive
  at its own end, and its peak came within 0.09 V of the same runs.
- **A stale compiled model ran without complaint.** An edit to the Verilog-A failed
  to compile, the older OSDI file stayed in place, and ngspice only warned of the new
  parameter it did not know, so the run used the old law. pa now compiles the model
  from source into its own run folder, and a model deck whose log holds an
  unrecognised parameter fails.
- **A C_ds loss estimate exceeded the switch's whole loss.** Taking the drain
  capacitance's energy at the drain voltage when the gate passes half VDD gave 10.5 mW
  at duty code 9 and cap code 4 at tt, where the switch takes 10.1 mW in all, because
  C_gd was counted with the drain and the coil's current is still pulling the drain
  down losslessly at that point. An energy balance over the gate's rise fared no
  better, since C_gd trades charge with the gate's driver (-9.8 mW). The loss account
  now takes the energy of the drain's junction and wiring capacitance alone, at the
  drain voltage when the gate passes the channel's threshold, and gives it as an
  estimate beside the measured lines.
