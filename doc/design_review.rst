===============================
bidwell-regulator design review
===============================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation, and
again later by a second reading of the plan against the specification. Each
failing case that held for the plan is given below with its fix and the run
that now covers it. Figures come from the sign-off run of 2026-12-24
(``signoff run signoff/ldo.toml``) on the schematic netlists unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 17 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure now
   * - R1
     - At zero load the pass device carries only the divider current, so the
       output pole sits below the crossover and the margin is 10 to 25 degrees.
     - high
     - A light-load bleeder in ldo_pass holds 99 to 108 µA in the pass
       device at zero load and fades out by 0.94 mA.
     - loop bench at 0, 1 and 50 mA, every corner (phase_margin rows)
     - met: 84.3° at tt and 0 mA; least 69.1° over all corners and loads
       (slow_cold, 0 mA)
   * - R2
     - The pass width may fall below the paper's Eq. 26 bound at slow_cold,
       where cap_cmim, the drain junction and the overlap all move the wrong
       way.
     - high
     - W = 20 mm. The bound is recomputed in the datasheet, section 5,
       from the kit's overlap figures: 18.0 mm at slow_cold, 19.6 mm at the
       low end of the overlap range.
     - loop bench at 0 and 1 mA, slow_cold; the model's pole positions
     - met on the loop bench: 69.1° (0 mA) and 101.6° (1 mA) at slow_cold;
       the model's cubic is not yet run, because the model is not built
   * - R3
     - A diode across the mirror output costs 11 to 15 mV of systematic
       error, and a resistor to vdd latches the output high.
     - high
     - RCM runs from n1 to the mirror's diode node and carries no current at
       balance.
     - dc bench without mismatch (``signoff sim signoff/ldo.toml dc --samples
       0``) at every corner; output_accuracy row
     - met: 0.078 % (0.9 mV) at tt, 0.15 % at slow_cold, 0.18 % at fast_hot
       over 0 to 50 mA; with mismatch 0.55 % worst
   * - R4
     - A 60 dB loop gives 11 mV of load error, 27 mV in total against the
       24 mV window.
     - medium
     - Cascoded stage 2 sink and cascoded branch B output keep the gate's
       resistance high.
     - dc bench, load regulation over 0 to 50 mA at every corner
     - met: 0.52 mV (slow_cold), 0.78 mV (tt), 1.84 mV (fast_hot)
   * - R5
     - The 50 to 1 mA edge overshoots by about 150 mV at fast_hot, because
       the gate must rise quickly while the pass device is in weak inversion.
     - medium
     - Compensation mirror gain K = 4 and RCM = 110 kΩ, so that the
       vout-to-gate coupling and the error amplifier's transconductance
       carry the gate; see the design notes for the limit of branch A's
       large-signal current.
     - load_step bench, both edges, every corner, and at fast_hot with 1.55 V
     - met: 97.5 mV under, 100.7 mV over (fast_hot); 100.6 and 103.9 mV at
       fast_hot with 1.55 V
   * - R6
     - A dropout sweep that ends at 1.3 V cannot find a small dropout.
     - medium
     - The dropout bench sweeps vdd from 1.8 V down to 1.0 V.
     - dropout bench at slow_cold
     - met: 48.7 mV
   * - R7
     - At fast_hot, 1.95 V and no load the gate sits close to vdd, so the
       stage 2 PMOS and branch A's output fall into triode.
     - low
     - Stage 2 PMOS at 0.13 V overdrive, branch A's output not cascoded,
       bleeder current at zero load.
     - dc bench at fast_hot and 1.95 V from 0 mA (gate_headroom_0ma_mv)
     - met: the gate is 289 mV below vdd at 0 mA; load regulation at
       fast_hot stays at 1.84 mV
   * - R8
     - Branch B's PMOS transconductor injects supply ripple into the gate,
       leaving little PSRR margin.
     - low
     - The transconductance F is kept at 0.15 to 0.3 mS; the feedforward
       ripple path is left to a later release.
     - psrr bench at every corner
     - met: 29.7 dB (fast_hot) to 30.9 dB (tt) at 100 kHz
   * - C1
     - Between 0 and 1 mA the replica steers the bleeder off. A steep,
       comparator-like turn-off makes gate, replica and bleeder a second,
       lagging path beside the pass device near the crossover, where no
       locked row looks.
     - high
     - The bleeder fades linearly, and its current falls by at most 0.2 of
       each rise in pass current. The project adds that slope as a row with
       mismatch, a phase margin row at 0.1, 0.2, 0.4, 0.6 and 0.8 mA, and a
       bench of 100 µA load steps from 0 to 1 mA and back, all at every
       corner.
     - dc bench (bleeder_slope, 8 mismatch samples), loop bench
       (phase_margin_changeover), changeover bench (changeover_ringing)
     - met: slope 0.174 worst; least margin 66.1° (slow_cold, 0.2 mA);
       ringing late in each step at most 0.0000004 mV
   * - C2
     - No planned run judges accuracy or phase margin on the extracted
       core, and leaf-cell LVS would not see a swapped wire between the two
       drawn cells.
     - medium
     - A configuration of kind analog for the assembled core (ldo_ea with
       ldo_comp), with DRC, LVS and extraction, and the dc and loop benches
       run on its extracted netlist at every corner under the same limits.
     - not built yet: listed as core_analog in the pending list
     - not yet run, because the core is not drawn
