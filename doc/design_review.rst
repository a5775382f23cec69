===============================
bidwell-regulator design review
===============================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation, and
again later by a second reading of the plan against the specification. The
built regulator was then reviewed by simulation of its schematic netlists
(findings R9 to R14 and R19), and a fresh clone was set up with the
datasheet's own commands (finding U1). Each failing case is given below with
its fix and the run that now covers it. Figures come from the sign-off run of
2026-12-24 (``signoff run signoff/ldo.toml``), in which ldo_core is simulated
from the netlist extracted from its layout and the other cells from their
schematics, unless a row names another run.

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
     - met: 98.0° at tt and 0 mA; least 95.0° over all corners and loads
       (fast_hot, 0 mA)
   * - R2
     - The pass width may fall below the paper's Eq. 26 bound at slow_cold,
       where cap_cmim, the drain junction and the overlap all move the wrong
       way.
     - high
     - W = 20 mm. The model recomputes the bound at every corner from the
       kit's overlap figures (datasheet, section 8): 17.5 mm at slow_cold,
       19.1 mm at the low end of the Miller figure, 35.9 mm with the compact
       model's overlap.
     - loop bench at 0 and 1 mA, slow_cold; the model bench's Eq. 26 bounds
       and the cubic at 0 and 1 mA at every corner
     - met on the loop bench: 100.8° (0 mA) and 111.5° (1 mA) at slow_cold.
       The paper's cubic asks for 31 to 176 mm, which the loop bench
       contradicts; listed as pending (plan_eq26_cubic)
   * - R3
     - A diode across the mirror output costs 11 to 15 mV of systematic
       error, and a resistor to vdd latches the output high.
     - high
     - RCM runs from n1 to the mirror's diode node and carries no current at
       balance.
     - dc bench without mismatch (``signoff sim signoff/ldo.toml dc --samples
       0``) at every corner; output_accuracy row
     - met: 0.078 % (0.9 mV) at tt, 0.049 % at slow_cold, 0.21 % at fast_hot
       over 0 to 50 mA (dc bench without mismatch, extracted core); with
       mismatch 0.83 % worst
   * - R4
     - A 60 dB loop gives 11 mV of load error, 27 mV in total against the
       24 mV window.
     - medium
     - Cascoded stage 2 sink and cascoded branch B output keep the gate's
       resistance high.
     - dc bench, load regulation over 0 to 50 mA at every corner; the
       model's static error budget
     - met: 1.09 mV (slow_cold), 1.51 mV (tt), 2.90 mV (fast_hot), from the
       dc bench without mismatch, extracted core; the model's budget gives
       the same three figures
   * - R5
     - The 50 to 1 mA edge overshoots by about 150 mV at fast_hot, because
       the gate must rise quickly while the pass device is in weak inversion.
     - medium
     - Class-AB stage 2 with a split first-stage load and lag capacitor, and
       compensation mirrors of gain 5, so that the vout-to-gate coupling and
       the error amplifier carry the gate along the ramp; see the design
       notes for the limit of branch A's large-signal current.
     - load_step bench, both edges, every corner, and at fast_hot with 1.55 V
     - met: 75.8 mV under, 93.5 mV over (fast_hot); 77.5 and 97.1 mV at
       fast_hot with 1.55 V
   * - R6
     - A dropout sweep that ends at 1.3 V cannot find a small dropout.
     - medium
     - The dropout bench sweeps vdd from 1.8 V down to 1.0 V.
     - dropout bench at slow_cold, with the pass device's 0.5 Ω strap in
       the supply
     - met: 69.2 mV
   * - R7
     - At fast_hot, 1.95 V and no load the gate sits close to vdd, so the
       stage 2 PMOS and branch A's output fall into triode.
     - low
     - Stage 2 PMOS at 0.13 V overdrive, branch A's output not cascoded,
       bleeder current at zero load.
     - dc bench at fast_hot and 1.95 V from 0 mA (gate_headroom_0ma_mv)
     - met: the gate is 289 mV below vdd at 0 mA; load regulation at
       fast_hot stays at 2.90 mV (dc bench without mismatch)
   * - R8
     - Branch B's PMOS transconductor injects supply ripple into the gate,
       leaving little PSRR margin.
     - low
     - The transconductance F is kept at 0.15 to 0.3 mS; the feedforward
       ripple path is left to a later release.
     - psrr bench at every corner; the model's PSRR with and without
       branch B's supply feed
     - met: 31.7 dB (fast_hot) to 33.6 dB at 100 kHz; the feed costs 10 to
       13 dB there (model bench)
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
     - met: slope 0.190 worst (slow_cold, sample 7); least margin 102.0°
       (fast_hot, 0.1 mA); ringing late in each step at most 0.0000003 mV
   * - R9
     - A gain margin of 5.0 to 6.4 dB at slow_cold between 0.1 and 1 mA
       hides behind a phase margin of 66° or more; the release rings near
       13 MHz, decaying by only half a cycle.
     - high
     - Branch mirrors of 4/0.5 µm units, separate branch zeros near 0.85 and
       4 MHz, a class-AB stage 2 and a split first-stage load whose inner
       half sets the gain near the gain margin. The loop bench prints the
       gain margin on every record and fails a record whose phase never
       falls through -180°; the load_step bench prints the ring ratio after
       each edge.
     - loop bench (gain_margin at 0, 0.2, 1 and 50 mA, every corner;
       gain_margin_mismatch, 8 samples at slow_cold); load_step bench
       (load_ring_ratio, every corner; load_ring_ratio_mismatch, 8 samples
       at slow_cold); the ring measurement's own tests
     - met: least gain margin 12.53 dB (slow_cold, 1 mA), 11.68 dB with
       mismatch; ring ratio 0 at every corner and sample
   * - R10
     - A step from zero load to 50 mA and back in 1 µs drops the output by
       up to 218 mV and lifts it by up to 180 mV at fast_hot.
     - high
     - The class-AB stage 2 and the gain-5 branch mirrors give the gate
       large-signal current in both directions without standing current. A
       boost path that is off at rest was tried and not kept (design notes,
       section 4.14).
     - load_step bench with its low level at 0 mA, every corner, fast_hot
       with 1.55 V and 8 samples at fast_hot (stretch rows)
     - missed, listed as stretch_zero_load_steps: 157.7 mV under and 163.0 mV
       over at fast_hot, 161.1 and 166.5 mV at 1.55 V, up to 168.4 and
       173.1 mV with mismatch; met at slow_cold (109.2 and 101.9 mV)
   * - R11
     - With en tied high through a supply ramp the output overshoots by up
       to 20 %.
     - medium
     - The datasheet requires en to rise only once vdd has reached 1.5 V.
       The startup_ramp bench raises en as vdd crosses 1.5 V in a 100 µs
       ramp at 1 mA; its variant ties en high as a stretch row, because no
       internal supply-good qualification exists.
     - startup_ramp bench at every corner (startup_ramp_settling,
       startup_ramp_overshoot, startup_tied_overshoot)
     - met: settling 3.20 µs (slow_cold), overshoot 0.068 % (fast_hot); tied
       high 4.13 % (fast_hot), which meets its 5 % stretch row
   * - R12
     - The rows hold only near the nominal bias current: 130 and 126 mV
       steps with ibias 20 % low, and 3.6 dB of gain margin with it 20 %
       high.
     - high
     - The datasheet states 1.6 to 2.4 µA, and the loop and load-step rows
       run at both ends. Section 4.12 of the design notes gives the release
       at 1.6 µA.
     - loop bench (phase_margin_bias_range, gain_margin_bias_range) and
       load_step bench (load_undershoot_bias_range,
       load_overshoot_bias_range) at 1.6 and 2.4 µA, every corner
     - met: least phase margin 94.9°, least gain margin 10.97 dB (slow_cold,
       2.4 µA, 1 mA), steps 94.6 and 115.5 mV (fast_hot, 1.6 µA); with
       1.55 V as well the release is 120.4 mV in a crossing run outside CI,
       listed as crossing_bias_low_supply
   * - R13
     - No load capacitance beside the on-chip 100 pF is stated; with 400 pF
       the margin falls to 48°.
     - medium
     - The datasheet states 200 pF beside the on-chip capacitor, and the
       phase margin rows run with it.
     - loop bench with 200 pF at 0, 1 and 50 mA, every corner
       (phase_margin_load_capacitance)
     - met: least 67.4° (fast_hot, 0 mA)
   * - R14
     - Supply rejection at 1 kHz falls to 35 dB at slow_cold and 1.55 V,
       where a device loses its headroom.
     - medium
     - The bias legs keep their PMOS units 0.21 to 0.23 V below vdd and every
       device of ldo_bias and ldo_ea in saturation at slow_cold and 1.55 V.
     - psrr bench at 1 kHz, every corner (psrr_low_frequency); a scratch
       operating-point run of the dc deck at slow_cold, 1.55 V and 1 mA with
       the extracted core, comparing each device's drain-source voltage with
       the model's saturation voltage
     - met: 66.1 dB (fast_hot) to 71.7 dB at 1 kHz; each of the 73
       conducting devices of ldo_bias and ldo_core saturated, least by 45 mV
       (the bias cascode XMnc1) and by 73 mV in the core; dummies, the enable
       inverter and the off switches carry no current
   * - C2
     - No planned run judges accuracy or phase margin on the extracted
       core, and leaf-cell LVS would not see a swapped wire between the two
       drawn cells.
     - medium
     - ldo_ea and ldo_comp are one drawn leaf cell, ldo_core, with a
       configuration of kind analog (DRC, LVS, extraction and an input
       offset row derived from the output accuracy row), and the
       regulator's configuration simulates ldo_core from its extracted
       netlist in every bench.
     - ``signoff run signoff/ldo_core.toml`` (DRC, LVS, extraction,
       core_input_offset with 8 samples at every corner, a circuit fault and
       a layout fault); ``signoff run signoff/ldo.toml``, every row
     - met: DRC 0 errors, LVS match, 589 fF of wiring, input offset 7.07 mV
       worst (limit 10.5 mV), both faults caught; every locked row of the
       regulator is met on the extracted core, the model's noise row
       included (0.051 dB at worst, model bench of 2026-12-25, row R19)
   * - U1
     - ``make typical``, the datasheet's first command, stops on a fresh
       clone at its first bench, because the benches read the core's
       extraction and no target that runs a bench draws the core first.
     - medium
     - ``make typical`` and ``make sim`` run ``make layout`` first, as the
       plot, record and test targets already did.
     - ``make typical`` on a fresh clone with an empty HOME, then
       ``.ci/run`` on another
     - met: every bench ran at tt in 2 min 22 s, and ``.ci/run`` passed in
       3 min 30 s with both configurations in SIGNOFF PASS
   * - R19
     - The model's output noise is the blocks' own .noise spectra referred
       through its network, so model_noise_agreement (0.00003 dB) tests no
       noise equation.
     - medium
     - ``model/noise.py`` predicts the noise from device equations: 4kT·γ·gm
       and K(f)·gm²/(W·L) for each MOS at its operating point, with γ and
       K(f) from one 4/0.5 µm unit of each type, and 4kT/R for each
       resistor, referred through the model's own gains. The block spectra
       stay as a printed cross-check.
     - model bench, ``signoff sim signoff/ldo.toml model --corner CORNER``
       at each corner on 2026-12-25, extracted core (model_noise_agreement),
       and the sign-off run of ``.ci/run`` on a clean clone the same day,
       which gave the same figures; tests/test_noise.py
     - met: prediction 199.6, 178.2 and 232.4 nV/√Hz against ngspice 199.1,
       178.2 and 231.1 nV/√Hz at tt, slow_cold and fast_hot, differences
       0.021, 0.002 and 0.051 dB; largest contributor at tt the branch B
       mirror diode, 84.4 against 82.4 nV/√Hz
