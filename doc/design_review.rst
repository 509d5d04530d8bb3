Design review
=============

The plan was reviewed before design work by reviewers who took no part in it. Each
finding below is kept with the run or test that now covers it. Findings R1 to R10
come from the first review of the plan, S1 to S3 from a second reading of the
plan and the specification, and R11 to R21 from the review of the first whole
circuit. Nothing in those reviews was simulated by the reviewers. R22 to R33 come from
the review of the circuit with the drawn switch, bank and final stages, which ran the
landed circuit and copies of its benches; the rows below hold those that are covered,
and the rest are listed in ``signoff/pending`` (``design_review_open``). D1 comes
from whole-circuit runs of uses that the pin tables allowed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A clock stopped high kept the switch on until an averaging guard tripped, so the
       choke current grew to about 0.43 A and put X and SW near 10 V.
     - high
     - On-time limiter in ``pt_duty`` that ends a pulse 300 to 700 ps into it and holds
       P low until the clock input falls.
     - ``dutygen`` bench, row ``limiter_ontime`` (schematic, every corner).
       ``stopclk_high`` and ``stopclk_low`` benches (whole circuit at ff_cold and
       ss_hot, 1.89 V), rows ``stopclk_*_ontime``, ``stopclk_*_vds`` and
       ``stopclk_*_recovery``.
   * - R2
     - The choke and C_DC feed resonance (about 240 MHz) overshoots X's mean when EN
       rises, and kicks X when EN falls, so the peak V_ds passes 5 V.
     - high
     - RC soft start and stop on a starving device shared by the starved path.
     - ``pa`` bench at every corner at 1.89 V, where EN rises inside the run and the
       peak is taken over the whole run (row ``vds_peak``). ``enable`` bench (EN
       falls mid-burst and rises 30 ns later, ff_cold and ss_hot at 1.89 V), row
       ``enable_vds``. The RC soft start was replaced, see R11.
   * - R3
     - Codes trimmed at 1.71 V give about 5.4 V at 1.89 V, and the 1.89 V row
       re-trimmed, so it never judged the corner's own codes.
     - high
     - The trim searches both codes with whole-circuit runs at 1.89 V and runs the
       chosen codes at the corner's own supply. At another supply the bench
       simulates the codes trimmed for the corner.
     - ``pa`` bench (row ``vds_peak``). Its log prints the trim runs and the codes,
       which equal those of the same corner's nominal run. Trim logic has unit tests.
   * - R4
     - L and C_ds raise SW above X by 1/(1 - w^2 L C_ds), 1.19 at a 2 pF switch.
     - high
     - Switch sized for C_ds at most 0.85 pF with drain wiring.
     - ``switch`` bench, row ``switch_cds``; ``vds_peak`` row.
   * - R5
     - An off bank unit keeps 30 to 40 % of its capacitance, so a 2 pF bank could not
       take out the high MIM corner.
     - medium
     - Bank span of at least 3.0 pF with an LSB of about 0.45 pF, C_P reduced by the
       bank's midpoint, bank loss in the budget.
     - ``capbank`` bench, rows ``capbank_span``, ``capbank_q`` and
       ``capbank_monotonic`` at every corner. The ``pa`` log prints the drain
       efficiency at three cap codes at every corner.
   * - R6
     - Floating bank nodes went to -0.5 to -0.7 V and forward biased the bank
       switches' drain junctions.
     - medium
     - Floating nodes biased to VDD.
     - ``capbank`` bench, row ``capbank_float_min`` (X driven from -0.9 to 4.65 V at
       codes 0 and 7, every corner). ``pa`` bench, rows ``bank_float_min`` and
       ``bank_float_min_high``: every floating node of the trimmed whole circuit over
       the whole run, at every corner and at 1.89 V.
   * - R7
     - A closed-form model has no error bound once the trim moves D with the chip's
       fixed L.
     - medium
     - Verilog-A switch model (``model/pt_switch_model.va``) with its own gate drive, a
       knee law fitted to the extracted switch's I-V, a junction C_ds and the channel's
       charge, in a deck with the real passive network, its parameters fitted from
       block decks at the bench's corner. A first cut with one constant gate
       capacitance read the peak 0.25 V low at high duty (Design failures, Model and trim).
     - Row ``model_agreement`` at every corner (0.06 to 0.19 dB, ``make trim-table``
       run). ``make model-check`` at duties near 0.32, 0.40 and 0.46 at tt and ss_hot
       (``doc/model_check.rst``, +0.09 to +0.30 dB).
   * - R8
     - The switch's gate charge and the C_ds discharge at turn-on were missing from
       the budgets.
     - medium
     - Budgets recomputed for the smaller switch; ``pa`` prints VDD and VDDPA power
       apart.
     - ``final`` bench at ss_hot, rows ``gate_rise`` and ``gate_fall``; ``switch``
       bench prints the gate charge; ``pa`` prints both supplies.
   * - R9
     - At ss a runt pulse at code 0 left the duty measure void, and codes 14 and 15
       could tie on A's edge.
     - medium
     - A period in which G never crosses VDD/2 counts as duty 0. The fixed path is
       faster than code 15.
     - ``duty`` bench at every corner and over 20 seeds. Unit tests of the duty
       measure on a runt pulse and on pulses of known width.
   * - R10
     - A whole sign-off run took about 30 minutes at schematic speed, twice that
       extracted.
     - medium
     - Direct trim of at most 6 runs. Each bench sets its minutes.
     - ``make signoff`` prints the time of each bench after each run.
   * - S1
     - The limiter and the soft start open the switch while coil L carries current,
       so SW rings above X and can pass 5 V when the clock stops high at ff_cold.
     - high
     - The rule for the next duty generator: after a limiter trip, G falls over about
       0.5 ns, and at start and stop G's height is ramped instead of its pulse width.
     - The soft start now ramps VDDG, so G's height, not its width (R11). The
       stopped-clock and EN benches hold v(SW) to 5.0 V at 1.89 V (rows
       ``stopclk_*_vds`` and ``enable_vds``).
   * - S2
     - Counting a missing pulse as duty 0 let the lowest-duty row pass with no code
       between 0 and 0.34.
     - medium
     - ``duty_min`` is taken only over codes that pulse in every measured period,
       and a project row bounds the largest duty step that touches 0.30 to 0.45.
     - Unit tests of the duty summary; row ``duty_step`` at every corner and over 20
       seeds.
   * - S3
     - The duty bench read codes during the soft start, which hides a high minimum
       duty and a backward step.
     - medium
     - The bench holds code 0 with EN high for 40 ns before stepping the codes.
     - Row ``duty_settled``, now on VDDG (R19).
   * - R11
     - The RC soft start on a starving device moved the duty both ways and let
       the pulse reach full width in 4 to 6 ns; at ff_cold and 1.89 V the start-up
       put SW at 5.77 V.
     - high
     - The delay path carries no soft start. RUN from ``pt_duty`` drives a header
       on the final stages' rail VDDG, whose slope is set in closed loop.
     - Row ``vds_peak`` (whole run, EN rising inside it) at every corner; the duty
       rows over corners and seeds; row ``vddg_rise`` (at least 16 ns at ss_cold and
       ff_cold).
   * - R12
     - The VDD bond wire rang with the drivers' decoupling near 1.1 GHz, and the
       duty generator shared that rail.
     - high
     - A 3 ohm damping branch with 72 pF on VDD in ``pt_final``, and an RC filter
       (16 ohm, 65 pF) for ``pt_duty``.
     - Rows ``vdd_ripple`` (``pa``), ``duty_spread`` (``duty``) and
       ``pa_duty_spread`` (``pa``) at every corner.
   * - R13
     - The trim's first run broke the peak, its estimate jumped to a dead code and
       stopped there.
     - high
     - The duty code is bracketed at 1.89 V and the bracket halved. A code that
       loses its pulses is never chosen.
     - Unit tests of the search on synthetic curves (first guess above the limit
       with a dead code at the bottom, flat then steep peak, infeasible corner). The
       search of the first circuit, run on the first of these, chose the dead code.
       Row ``vds_peak`` at every corner.
   * - R14
     - The benches took VDDPA from VDD's value.
     - medium
     - Every bench takes each supply from its own parameter.
     - Unit test of the ``pa`` deck with VDD and VDDPA unequal.
   * - R15
     - With the clock stopped high for 20 ns, full pulses resumed into X's ring and
       SW reached 6.6 V.
     - high
     - A limiter trip or a stopped clock drops RUN, and the amplifier resumes
       through the ramp.
     - ``stopclk_high`` and ``stopclk_low`` benches, rows ``stopclk_*_vds``.
   * - R16
     - Capacitance-only extraction leaves out the switch's strap resistance.
     - medium
     - The straps are estimated from the drawn geometry and kept as resistors in
       ``pewtank_core`` (0.123 ohm in the drain, 0.066 ohm in the source, typical).
     - ``pout_typical`` on the extracted switch, bank and final stages, with those
       resistors and the bank's feed resistances (0.012 ohm in X, 0.020 ohm in VSS).
   * - R17
     - An open-loop ramp on the header's gate gives a VDDG edge of about 2 ns.
     - high
     - A Miller capacitor from VDDG to the header's gate, discharged at a constant
       current, with a faster current through the header's dead band, ended by a
       replica of the header, and a snap once the ramp has ended. Stage 7 runs from
       VDD, so G pulses at every height of the ramp.
     - Row ``vddg_rise`` at ff_cold and ss_cold.
   * - R18
     - With the clock stopped, VDDG stays up, so RUN returned at the first edge.
     - high
     - An active pull-down of VDDG while RUN is low, and RUN set again only once
       LOW reports VDDG below about 0.65 V (tt). After RUN falls, pulses go on only
       while EN is low.
     - ``stopclk_high`` and ``stopclk_low`` benches.
   * - R19
     - A duty bench that steps codes while VDDG rises reads the ramp, not the code.
     - high
     - The duty bench holds code 0 for 60 ns with EN high, since VDDG reaches 99 %
       only near 47 ns at 1.71 V.
     - Row ``duty_settled``: VDDG may move by at most 1 % of VDD over the 10 ns
       before the first reading. Later codes load the header and lower VDDG by its
       drop, which is not judged.
   * - R20
     - With VDDG down, nothing drives G.
     - medium
     - A clamp NMOS on G, on while RUN is low and LOW is high.
     - ``enable`` bench, row ``enable_gate_low``.
   * - R21
     - Five halvings and three cap runs do not fit in six runs.
     - medium
     - Up to 10 whole-circuit runs before the model exists.
     - Row ``trim_runs``; ``make signoff`` prints the bench times.
   * - R26
     - A trim of up to 10 whole-circuit runs at each corner and again at 1.89 V took
       the sign-off to 111 CPU minutes, and the drawn duty generator would take it to
       about 300.
     - high
     - The model searches every code pair and at most four transistor runs at 1.89 V
       settle the duty code, plus the run at the bench's supply.
     - Row ``trim_runs`` (2 to 3 runs at the corners' own supplies, ``make trim-table``
       run); the CPU table in the README.
   * - R32
     - With at most two transistor runs there is no run left to step down when the
       1.89 V run breaks the peak, and the peak is what the model is likeliest to miss.
     - high
     - The model proposes the cap code and a three-code duty range; transistor runs at
       1.89 V start at the model's duty code and step up while they pass or down while
       they break the peak, at most four.
     - ``tests/test_trim.py``: a model whose peak is off by one and two codes either way,
       and off by four; row ``vds_peak`` at every corner at 1.89 V.
   * - D1
     - The pin tables allowed the tt codes at -40 C, VDD below VDDPA and duty codes
       that give no pulse.
     - medium
     - Pins: a trim per part, one supply, the codes with no pulse.
     - Datasheet's fixed-code runs; duty bench's ``codes_pulsing``.
