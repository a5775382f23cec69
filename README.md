# bidwell-regulator

bidwell-regulator is a low-dropout regulator IP for IHP SG13G2 that powers the 1.2 V digital domain of a wearable SoC. It takes a 1.55 to 1.95 V supply, a 1.05 V reference and a 2 µA bias current, and delivers 1.2 V at 0 to 50 mA into 100 pF of on-chip cap_cmim from -20 to 85 °C. It is a three-stage regulator made of an NMOS-input error amplifier, a class-AB second stage and a 20 mm PMOS pass device. Dual frequency compensation, after the reference paper (section 3.2.2), closes two differentiator and current-amplifier branches from the output to the pass gate. The error amplifier and the compensation are drawn as one cell, ldo_core, and signed off on its extracted netlist. They act as an amplified Miller capacitor around the pass device and place left-half-plane zeros near the crossover, so the loop holds its phase margin from zero to full load with only 100 pF at the output.

Every MOS is sg13_hv (thick oxide), the compensation resistors are rppd, the capacitors cap_cmim and the divider rhigh. All circuits are hand-written SPICE, simulated in ngspice. A Python model, fed by block simulations at each corner, budgets static error, supply rejection and output noise and carries the long records. The regulator contains no logic, so no logic bench, OpenROAD flow or logic fault applies to it.

## 1 Block diagram

The signal path and the bias distribution are shown below.

```
            vdd ──────────┬──────────────┬───────────────┐
                          │              │               │
  vref ──►┌──────────┐ n1 │ ┌────────┐   │  gate   ┌─────┴─────┐
          │ ldo_ea   │────┼►│class AB│───┼────────►│ ldo_pass  │──┬──► vout
  fb ───►─┤ stage 1  │    │ │ stage 2│   │         │ 20 mm PMOS│  │
          └──────────┘    │ └────────┘   │         │ + bleeder │  │
                          │     ▲        │         └───────────┘  │
                          │     │        │  ┌──────────────┐      │
                          │     └────────┴──┤ ldo_comp     │◄─────┤
                          │       gate      │ branch A, B  │      │
                          │                 └──────────────┘      │
  ibias, en ──► ldo_bias ─┴─► nbias ncas pbias pcas ntail enb     │
                                                 ldo_divider ◄────┤──► fb
                                                 ldo_cout 100 pF ◄┘
```

## 2 Results

The figures below come from one sign-off run, `signoff run signoff/ldo.toml` on 2026-12-24. In it the core (ldo_core, holding ldo_ea and ldo_comp) is simulated from the netlist extracted from its layout, and ldo_bias, ldo_pass, ldo_divider and ldo_cout from their schematics, which have no layout. Signoff's status column reads "on the schematic" for these rows, and its log names the four cells that were simulated without a layout. Each figure is the worst over the three corners of the specification (tt, slow_cold and fast_hot), with mismatch where the row asks for it. The bench and the corner of the worst value are named in each row.

| Row | Limit | Worst figure | Bench, corner | Source |
|---|---|---|---|---|
| Output error, typical corner | ≤ 2 % | 0.048 % | function, tt | extracted core |
| Output error, every corner | ≤ 2 % | 0.124 % | function, fast_hot | extracted core |
| Output accuracy, load, supply and 8 mismatch samples | ≤ 2 % | 0.83 % | dc, fast_hot, 1.55 V, sample 6 | extracted core |
| Dropout at 50 mA, with the 0.5 Ω strap | ≤ 250 mV | 69.2 mV | dropout, slow_cold | extracted core |
| Phase margin at 0, 1 and 50 mA | ≥ 45° | 95.0° | loop, fast_hot, 0 mA | extracted core |
| Phase margin at 0 mA (stretch) | ≥ 60° | 95.0° | loop, fast_hot | extracted core |
| Undershoot, 1 to 50 mA in 1 µs | ≤ 120 mV | 75.8 mV | load_step, fast_hot | extracted core |
| Overshoot, 50 to 1 mA in 1 µs | ≤ 120 mV | 93.5 mV | load_step, fast_hot | extracted core |
| Start-up settling to 2 %, 1 mA | ≤ 20 µs | 3.08 µs | startup, slow_cold | extracted core |
| Start-up overshoot | ≤ 5 % | 0 % | startup, every corner | extracted core |
| PSRR at 100 kHz, 10 mA | ≥ 22 dB | 31.7 dB | psrr, fast_hot | extracted core |
| PSRR at 100 kHz (stretch) | ≥ 28 dB | 31.7 dB | psrr, fast_hot | extracted core |
| Quiescent current at 50 mA, 1.8 V | ≤ 60 µA | 49.0 µA | iq, tt | extracted core |
| Model noise agreement at 10 kHz, 10 mA | ≤ 2 dB | 0.051 dB | model, fast_hot, sign-off run of `.ci/run` on a clean clone on 2026-12-25 (section 6.3) | model's prediction from device equations against ngspice, extracted core |

The project adds rows of its own, judged in the same run. They cover the bleeder's turn-off between 0 and 1 mA, the gain margin and the ring after each load edge, steps from zero load, the bias current and load capacitance ranges of section 4, the enable sequence and the worst crossing of the ranges found outside the corners.

| Row | Limit | Worst figure | Bench, corner | Source |
|---|---|---|---|---|
| Bleeder slope, 0 to 1.5 mA, 8 mismatch samples | ≤ 0.2 | 0.190 | dc, slow_cold, sample 7 | extracted core |
| Phase margin at 0.1 to 0.8 mA | ≥ 45° | 102.0° | loop, fast_hot, 0.1 mA | extracted core |
| Ringing late in each 100 µA step, 0 to 1 mA and back | ≤ 1 mV | 0.0000003 mV | changeover, slow_cold | extracted core |
| Undershoot, fast and hot at 1.55 V | ≤ 120 mV | 77.5 mV | load_step, fast_hot, 1.55 V | extracted core |
| Overshoot, fast and hot at 1.55 V | ≤ 120 mV | 97.1 mV | load_step, fast_hot, 1.55 V | extracted core |
| Gain margin at fb, 0, 0.2, 1 and 50 mA | ≥ 10 dB | 12.53 dB | loop, slow_cold, 1 mA | extracted core |
| Gain margin, 8 mismatch samples | ≥ 10 dB | 11.68 dB | loop, slow_cold, 1 mA, sample 3 | extracted core |
| Ring ratio after each edge of the 1 to 50 mA step | ≤ 1/3 | 0 | load_step, every corner | extracted core |
| Ring ratio, 8 mismatch samples | ≤ 1/3 | 0 | load_step, slow_cold | extracted core |
| Undershoot, 0 to 50 mA in 1 µs (stretch) | ≤ 120 mV | 157.7 mV, missed | load_step, fast_hot | extracted core |
| Overshoot, 50 to 0 mA in 1 µs (stretch) | ≤ 120 mV | 163.0 mV, missed | load_step, fast_hot | extracted core |
| Undershoot from 0 mA, 8 mismatch samples (stretch) | ≤ 120 mV | 168.4 mV, missed | load_step, fast_hot, sample 2 | extracted core |
| Overshoot to 0 mA, 8 mismatch samples (stretch) | ≤ 120 mV | 173.1 mV, missed | load_step, fast_hot, sample 2 | extracted core |
| Undershoot from 0 mA at 1.55 V (stretch) | ≤ 120 mV | 161.1 mV, missed | load_step, fast_hot, 1.55 V | extracted core |
| Overshoot to 0 mA at 1.55 V (stretch) | ≤ 120 mV | 166.5 mV, missed | load_step, fast_hot, 1.55 V | extracted core |
| Phase margin, ibias 1.6 and 2.4 µA | ≥ 45° | 94.9° | loop, fast_hot, 1.6 µA, 0 mA | extracted core |
| Gain margin, ibias 1.6 and 2.4 µA | ≥ 10 dB | 10.97 dB | loop, slow_cold, 2.4 µA, 1 mA | extracted core |
| Undershoot, ibias 1.6 and 2.4 µA | ≤ 120 mV | 94.6 mV | load_step, fast_hot, 1.6 µA | extracted core |
| Overshoot, ibias 1.6 and 2.4 µA | ≤ 120 mV | 115.5 mV | load_step, fast_hot, 1.6 µA | extracted core |
| Phase margin with 200 pF beside the on-chip 100 pF | ≥ 45° | 67.4° | loop, fast_hot, 0 mA | extracted core |
| PSRR at 1 kHz, 10 mA | ≥ 45 dB | 66.1 dB | psrr, fast_hot | extracted core |
| Settling with en rising at vdd = 1.5 V in a 100 µs ramp | ≤ 20 µs | 3.20 µs | startup_ramp, slow_cold | extracted core |
| Overshoot with en rising at vdd = 1.5 V | ≤ 5 % | 0.068 % | startup_ramp, fast_hot | extracted core |
| Overshoot with en tied high through the ramp (stretch) | ≤ 5 % | 4.13 % | startup_ramp, fast_hot | extracted core |
| Ratio of the two compensation zeros | 3 to 6 | 4.13 to 5.08 | model, fast_hot and slow_cold | model, from block simulations of the extracted core |

The drawn core has a sign-off of its own, `signoff run signoff/ldo_core.toml` on 2026-12-24, which ends in SIGNOFF PASS. DRC gives zero errors and LVS matches. The extraction adds 589 fF of wiring. The input offset at fb over 8 mismatch samples at each corner is at most 7.07 mV against 10.5 mV, half of the 2 % output window referred to fb, as the row's description derives it. A circuit fault (a load resistor of the first stage returned to vdd) and a layout fault (MIM plates swapped) are both caught.

Crossings of the ranges were run once, outside CI, by rerunning the sign-off decks of the dc, dropout, loop, load_step, startup, startup_ramp, changeover, psrr and iq benches at slow_cold with 1.95 V, fast_hot with 1.55 V, ss transistors with bcs passives and ff transistors with wcs passives. Every row held there except the release with ibias at 1.6 µA and fast_hot transistors at 1.55 V together, which reached 120.4 mV (extracted core). A 100-sample Monte Carlo of the core at tt (core_offset bench, extracted core) gives 6.02 mV sigma of input offset, against 2.6 mV planned. Both are on the pending list.

The loop gain at the three corners and the load steps from 0 mA and from 1 mA are plotted below. Both plots are generated by `doc/plots.py` (`make plots`), which runs the loop and load_step benches with `signoff sim` on the extracted core.

![Return ratio at fb](doc/loop_gain.png)

![Load step](doc/load_step.png)

The regulator's configuration plants a third fault of its own: branch B's compensation resistor drawn at branch A's length, a slip made when copying one branch to make the other. The model's ratio of the two zeros then falls to 0.98 to 0.99 (1:4 is drawn), and the compensation_zero_ratio row catches it at every corner. With it, both configurations end in SIGNOFF PASS.

Open items are listed in `signoff/pending`, which the test command prints. They are the pass device's strap (refused by the sign-off netlist check), the steps from zero load, the crossing above, the figures of the plan that the built circuit does not reach, and the paper's closed forms that do not carry over to this design (section 6.5). None of them is a binding row.

## 3 Ports

The top cell `ldo` (cells/ldo.spice) has the ports given below.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.55 to 1.95 V | input supply |
| vss | ground | 0 V | ground and substrate |
| vout | output | 1.2 V | regulated output, 0 to 50 mA, 100 pF on chip |
| vref | input | 1.05 V | reference, driven through 10 kΩ in every bench |
| ibias | input | 1.6 to 2.4 µA into the pin, 2 µA nominal | bias current, sunk by an NMOS diode |
| en | input | vdd-referred CMOS | high enables, low turns every bias off and pulls the pass gate to vdd |

## 4 Operating conditions

The rows of section 2 hold over the conditions below. Each range is covered by rows of the sign-off run at both of its ends, at every corner.

| Condition | Range | Rows at its ends |
|---|---|---|
| Supply | 1.55 to 1.95 V | every row at the corners' supplies, load steps also at fast_hot with 1.55 V |
| Bias current | 1.6 to 2.4 µA (±20 %) | phase margin, gain margin, both load steps |
| Load capacitance beside the on-chip 100 pF | 0 to 200 pF | phase margin at 0, 1 and 50 mA |
| Load | 0 to 50 mA, steps of 1 µs from 1 mA | every row |

A release from 50 to 1 mA with ibias at 1.6 µA and fast_hot transistors at 1.55 V together reaches 120.4 mV in a crossing run outside CI (extracted core), just over the 120 mV window. Steps from 0 mA to 50 mA and back reach up to 163 mV at fast_hot (section 2), so loads that fall to zero should not step by more than a few milliamperes in 1 µs.

The enable pin must rise only once vdd has reached 1.5 V. There is no internal supply-good qualification of en. With en rising as vdd crosses 1.5 V during a 100 µs supply ramp, the output settles in 3.20 µs with 0.068 % overshoot at worst. With en tied high through the same ramp it overshoots by up to 4.13 % (fast_hot). Both come from the startup_ramp bench in the sign-off run, with the extracted core. Faster supply ramps with en tied high were not simulated on this core.

## 5 Blocks

Each leaf cell is one SPICE subcircuit under `cells/`, with the reason for each device size beside it. The error amplifier and the compensation are drawn together as one leaf cell, ldo_core, so that LVS sees every wire between them. The cells are listed below with their current at tt and 50 mA.

| Cell | Contents | Current |
|---|---|---|
| ldo_bias | self-biased wide-swing cascode mirror from ibias, enable inverter and off switches | 2 µA in, 4 µA own legs |
| ldo_core, ldo_ea | NMOS pair with PMOS load units whose gates sit at the midpoint of a split resistor load (45 and 55 kΩ rppd each side, 1 pF across the midpoints), class-AB stage 2 with an 8 µA PMOS pull-up and a gain-4 cascoded sink mirror driven from the other side of the load | 14 µA |
| ldo_core, ldo_comp | branches A and B, I_BC = 2 µA, mirror gain K = 5, CC = 1 pF cap_cmim each, RC = 165 kΩ (branch A) and 17 kΩ (branch B) rppd | (4 + K) × I_BC = 18 µA |
| ldo_pass | 20 mm sg13_hv_pmos (L = 0.45 µm, 0.8 µm fingers), 1:1562 replica, light-load bleeder, enable pull-up | about 4 µA besides the load |
| ldo_divider | eight 32 kΩ rhigh units, β = 7/8 | 4.7 µA |
| ldo_cout | twenty 5 pF cap_cmim units | none |

The bleeder sinks 99 to 108 µA from vout at zero load over the corners, so the pass device always carries enough current for a useful output pole. It fades linearly as the replica current rises and falls under 1 µA between 0.9 and 1.0 mA of load. These two figures come from the dc bench at each corner without mismatch and with the extracted core, rerun outside sign-off with the bleeder's drain current saved over the 0.1 mA steps of the sweep. Its current falls by at most 0.190 of each rise in pass current over the corners and eight mismatch samples (bleeder_slope row). The slope is kept under 0.2, because gate, replica and bleeder form a second signal path beside the pass device, and a steep turn-off would add a lagging path near the crossover.

The kit's MOS subcircuits compute junction areas and perimeters from w and ng. The core's wire loads come from its extraction. The cells that are not drawn carry estimated wire loads as the kit's cparasitic, on the bias lines, fb and the pass gate. The strap resistance of the pass device (about 0.5 Ω, 25 mV at 50 mA) cannot sit in ldo_pass, because the sign-off netlist check refuses the kit's Rparasitic element inside a cell. The dropout bench places it in series with the supply instead, which carries the same 50 mA, so the dropout figure includes it.

## 6 Model

### 6.1 Parameters from block simulations

The Python model under `model/` runs as the command bench `model` of `signoff/ldo.toml`, once for each corner. `model/blocks.py` first finds the regulator's operating point at 0, 1, 10 and 50 mA. It then simulates each block alone at exactly those levels, with every port held by a source: the core with its bias and the 10 kΩ reference resistor, the pass block, the divider and the output capacitor. The core is the netlist extracted from its layout. From the admittances, operating points and noise of these runs it takes the parameters listed below, and it fails when a run, a fit or a parse fails. Every run of the sign-off configuration writes the whole mapping to `params.json` in the bench's run folder.

| Parameter | tt, 10 mA | How it is obtained |
|---|---|---|
| divider ratio β | 0.875 | DC run of ldo_divider |
| amplifier transconductance g_ea, fb to gate current | 386 µS | AC run of the core, with a fitted lag zero (3.0 MHz), lag pole (1.4 MHz) and n1 pole (40 MHz) |
| gate resistance r_g (core and pass block) | 0.80 MΩ | AC run of the core and pass block |
| branch transconductance gm8, gm10 (K·gm7, K·gm9) | 243, 212 µS | operating points, K = 4.99 and 5.01 |
| branch resistors RC, capacitors CC | 169 and 17.0 kΩ, 1.00 pF | the drawn devices simulated alone |
| pass device gm, gds | 132 mS, 1.08 mS | AC run of ldo_pass |
| pass device Cgs, Cgd, Cdb | 27.4, 3.4, 3.4 pF | AC run of ldo_pass, Cdb from the compact model |
| load capacitor C_L | 100.1 pF | AC run of ldo_cout |
| stage 1 load resistors, n1 and n2 to cm | 100.7 kΩ each | the drawn resistors simulated alone |
| MOS operating points | gm, gds and drain current of the 109 MOS of the core, bias and pass block | operating point of the block runs |
| noise factor γ of each MOS type | 0.72 (NMOS), 0.89 (PMOS) | .noise of one 4/0.5 µm unit of each type at 2 µA |
| flicker coefficient K of each MOS type | 195 (NMOS) and 146 (PMOS) nV/√Hz at the gate at 10 kHz for 1 µm² | the same unit runs |
| noise of each block, a cross-check only | spectra, 100 Hz to 10 MHz | .noise of each block with its ports held |

### 6.2 Lumped network and its agreement

`model/network.py` writes Kirchhoff's current law at the pass gate and at vout with these parameters as lumped elements (gm, conductances and capacitances), and fb = β·vout. From it come the loop gain, the supply rejection, and the closed-loop gains through which section 6.3 refers each noise source to the output.

The model's phase margin and supply rejection are set beside the benches' in the table below (tt; model and loop benches on the extracted core). The lumped network reads 1 to 4 degrees high in phase margin, because the pass block's gate-to-vout transadmittance is richer than gm, Cgs and Cgd and the mirror poles are left out. Its gain margin is off by up to 8 dB, so the gain margin rows are judged on the loop bench alone. As a check of the block decks, the bench also composes the blocks' measured admittances without lumping them (`model/composition.py`). That composition is within 0.2 degrees of the loop bench and 0.06 dB of the psrr bench at every corner.

| Figure, tt | Model | Benches |
|---|---|---|
| phase margin at 0, 1 and 50 mA | 100.2°, 111.9°, 112.5° | 98.0°, 110.1°, 111.4° (loop) |
| unity-gain frequency at 0 mA | 1.76 MHz | 1.63 MHz (loop) |
| PSRR at 100 kHz and 1 kHz, 10 mA | 33.2 dB, 71.8 dB | 33.0 dB, 71.7 dB (psrr) |

### 6.3 Output noise

`model/noise.py` predicts the output noise density from device equations, with no noise figure of ngspice in it. Each MOS makes channel thermal noise 4kT·γ·gm and flicker noise K(f)·gm²/(W·L) in its drain current, at its own operating point. γ and K(f) of each type are taken once per corner from the .noise run of one 4/0.5 µm unit at 2 µA (section 6.1). Each resistor makes 4kT/R. Each source is referred to the output through the model's own gains:

- the input pair and the stage 1 loads (devices and resistor chains) at n1 and n2 directly, over gm1, to fb;
- later devices through their current gain into the gate: 1 for stage 2 and the mirror outputs, the mirror ratio for a mirror diode, K·gm7/gm_d with the lag of RC and CC for branch A's bias devices and likewise for branch B, the bias lines' gains to the branch sources and the tail, and gds/gm of the device below for a cascode; then over g_ea(s), the core's transconductance ahead of the gate, to fb;
- branch A's and branch B's RC as a voltage at the transconductor's gate;
- the divider as two resistors at fb, and the 10 kΩ reference resistor in series with the input;
- the pass block at vout;
- from fb to vout through the loop's closed-loop input gain, and from vout through its closed-loop output impedance.

The model bench prints the prediction, ngspice `.noise` of the whole regulator at 10 mA, and their difference, which the model_noise_agreement row judges (at most 2 dB). It also prints the five largest contributors, each with ngspice's figure for the same devices, and ngspice's figure for the devices that the model gives no noise. As a cross-check it prints the blocks' own `.noise` spectra referred through the same network. The figures below are from the model bench, `signoff sim signoff/ldo.toml model --corner CORNER` on 2026-12-25, with the extracted core. The prediction columns are the model's; the ngspice columns are `.noise` of the regulator, each group split by the same devices.

| Corner | Prediction | ngspice | Difference | Core, prediction / ngspice | Bias | Divider | vref 10 kΩ | Pass block | Block spectra, cross-check |
|---|---|---|---|---|---|---|---|---|---|
| tt | 199.6 nV/√Hz | 199.1 nV/√Hz | 0.021 dB | 195.6 / 194.7 | 27.9 / 29.3 | 24.3 / 26.0 | 14.7 / 14.7 | 0.01 / 0.04 | 199.1 |
| slow_cold | 178.2 nV/√Hz | 178.2 nV/√Hz | 0.002 dB | 174.3 / 173.8 | 22.6 / 23.7 | 26.3 / 27.9 | 13.5 / 13.5 | 0.01 / 0.03 | 178.2 |
| fast_hot | 232.4 nV/√Hz | 231.1 nV/√Hz | 0.051 dB | 228.1 / 226.2 | 36.0 / 37.6 | 21.5 / 23.3 | 16.1 / 16.1 | 0.03 / 0.06 | 231.1 |

The five largest contributors at tt and 10 kHz, from the same run:

| Contributor | Prediction | ngspice | Difference |
|---|---|---|---|
| branch B mirror diode (xmb_in) | 84.4 nV/√Hz | 82.4 nV/√Hz | +0.21 dB |
| stage 1 load at n1 (XM4b) | 80.3 nV/√Hz | 80.3 nV/√Hz | +0.00 dB |
| stage 1 load at n2 (XM4a) | 80.3 nV/√Hz | 80.8 nV/√Hz | -0.06 dB |
| stage 2 sink mirror diode (XMsn) | 67.8 nV/√Hz | 67.1 nV/√Hz | +0.08 dB |
| branch A mirror diode (xma_in) | 40.9 nV/√Hz | 40.8 nV/√Hz | +0.03 dB |

At 10 kHz the flicker noise of the 4/0.5 µm mirror diodes and load units dominates, and the loop gain near 40 dB makes the output the amplifier's input-referred noise over β. The larger differences of single contributors have known causes. PSP's flicker coefficient depends on length and inversion, so one unit's K reads branch B's 8/0.6 µm devices at 0.5 µA per finger 1.3 dB high and the 10/2 µm input devices 0.2 to 0.5 dB low. The kit's rhigh makes flicker noise beside its thermal noise, which 4kT/R leaves out, so the divider reads 0.5 to 0.7 dB low. The pass block's devices make 0.06 nV/√Hz or less in ngspice, and the model reads them 10 dB or more low. ngspice finds 0.006 to 0.029 nV/√Hz in the devices that the model gives no noise: the bias cell's resistors, which carry a fixed current beside a cascode gate, the en resistor, the extraction's floating-node resistors and the capacitors' series resistance. Over 100 Hz to 10 MHz the prediction stays within 0.75 dB of ngspice, worst near 4 to 5 MHz. The bench writes each contributor to `noise_contributors.csv` in its run folder.

![Output noise density](doc/noise.png)

### 6.4 Budgets

The static error of each mismatch sample is taken from the block decks: the offset is the fb level at which the core's gate current is zero with gate and vout held at the regulator's levels, and the divider ratio and load regulation follow from the same runs. Line regulation comes from the network's rejection at 10 Hz over 1.55 to 1.95 V, and drift from a DC temperature sweep of the core and divider. Without mismatch the budget below results (model bench, extracted core). The whole regulator in ngspice gives the same worst error to four digits.

| Contributor | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset at 10 mA, referred to vout | 0.01 mV | -0.12 mV | 0.55 mV |
| load regulation, 0 to 50 mA | 1.51 mV | 1.09 mV | 2.90 mV |
| line regulation, 1.55 to 1.95 V | 0.05 mV | 0.08 mV | 0.17 mV |
| drift, -20 to 85 °C | 0.07 mV | 0.34 mV | 0.21 mV |
| worst output error | 0.078 % | 0.049 % | 0.214 % |

Random offset dominates with mismatch. Over 100 fixed-seed samples at each corner, the worst output error over 0 to 50 mA and the three supplies reaches 1.60 % at tt, 1.45 % at slow_cold and 1.90 % at fast_hot (dc bench, extracted core), against the specification's 2 %. The model's static error over 100 samples gives 1.52, 1.37 and 1.82 % and follows the transistors sample by sample. The record is `doc/mismatch_record.csv`, made by `make record-mismatch` on 2026-12-24 with the model bench as it stood before the lumped network was added, whose static budget has not changed since.

![Output error over mismatch](doc/mismatch_record.png)

Supply rejection at 100 kHz lies between 31.6 and 33.7 dB at every corner and load from 0 to 50 mA (psrr bench, extracted core), and the model's is within 0.1 dB of it. The record is `doc/psrr_record.csv`, made by `make record-psrr` on 2026-12-24. Its model curves come from the block composition of that day's model bench.

![Supply rejection against frequency and load](doc/psrr_record.png)

### 6.5 The paper's closed forms

`model/equations.py` implements the reference paper's Eqs. 4 to 29 from the same mapping, with each equation cited beside its line. The paper takes equal resistors in both branches, while this design draws 169 and 17 kΩ so that the two zeros fall 1:4 apart. The paper's forms therefore take branch A's time constant, and the drawn zeros are printed beside them: 0.83 and 3.86 MHz at tt, a ratio of 4.63. With this design's figures the closed forms do not carry over. Eq. 11 puts the crossover at 3.3 to 9.8 MHz instead of 1.4 to 1.8 MHz, and Eq. 28 gives 18.4, 5.9, 27.8 and 52.3 degrees at 0, 1, 10 and 50 mA at tt, against 98 to 111 degrees on the loop bench. The cubic behind Eq. 26, a4·s³ + a3·s² + a2·s + a1 = 0 from Eqs. 17 to 20, is solved by Cardan's method at 0 and 1 mA. It places the complex pair in the right half-plane at 20 mm at every corner, while the transistors hold 95 degrees or more there. Both misses stay on the pending list. The Eq. 26 bound itself is given in section 8.

The extractors that the model uses are those of `benches/measure.py`: `loop_figures` for phase margin and `rejection_db` for supply rejection. `tests/test_model.py` tests them against two-pole systems with known answers, with swapped arguments and unequal values in both orders where a worst is picked, and with truncated records, which must fail. `tests/test_network.py` tests the lumped network in limits with known results. `tests/test_noise.py` tests the noise equations against answers worked by hand, close enough to catch a factor of 2 or a wrong sign (one resistor, one MOS through a known gain, and branch A's and branch B's paths from the nbias line, which subtract), with unequal contributors in both orders where the largest is ranked first, and with missing or garbled operating points, which must fail.

## 7 Layout

The core is drawn by one script, `layout/ldo_core.py` (`make layout`), from the kit's PCells (library SG13_dev). The script reads each device's w, l and ng from `cells/ldo_core.spice` by instance name, so layout and schematic cannot drift. Each matched group (the input pair, the tail units, the stage 1 load units with XM5, the stage 2 sink mirror, each branch's bias diode and transconductor, each branch mirror and the cascodes of branch B) is one row of single-finger units in an order symmetric about its middle, with dummies at both ends, so the pair sits in common centroid and the mirrors are interdigitated. Both compensation branches are drawn alike. Every row carries a tie strip along its foot (a substrate tie under NMOS, an n-well tie under PMOS), nets run in straight tracks on Metal2 to Metal4, and every port is labelled on metal. The GDS is built into `build/` and is not kept in the repository.

![Drawn core](doc/ldo_core_layout.png)

The core measures 218.4 × 91.0 µm (19,885 µm²) with 50 devices. `layout/plot_core.py` (`make layout-plot`) draws the picture above from the GDS. An own rule script, `layout/rules.py` (`make rules`), measures the kit's LU.b substrate-tie distance and the wide-line spacing of Metal1 to Metal5 and TopMetal2 on the core's GDS, and reports zero violations. Its tests build small layouts in memory.

## 8 Changes from the 0.18 µm original

The reference paper describes the technique in a 0.18 µm low-voltage process. This IP differs from it as listed below.

- Every MOS is thick-oxide sg13_hv, because a supply of up to 1.95 V exceeds the rating of the thin-oxide devices. The error amplifier has an NMOS input pair, because the reference is 1.05 V and the feedback node sits at the same level. The paper's internal 0.635 V reference is replaced by a 1.05 V reference from outside, with β = 7/8.
- The load is cut from 150 mA to 50 mA, which is what the 1.2 V digital domain needs.
- The paper's stability inequality (Eq. 26), W ≥ (CO + CC,tot)/(20·Cgs,ov − Cgd,ov) with CO = CL + Cdb,P, is recomputed by the model at every corner from this kit's capacitances (model bench in the sign-off run, CL, Cdb,P and CC from block simulations). The table below gives the bound with the Process Specification's HV-PMOS Miller capacitance (section 2.5, 0.35 fF/µm typical and 0.32 fF/µm at the low end) and with the compact model's own overlap at each corner. W = 20 mm meets the first reading at every corner and not the second. The cubic that Eq. 26 comes from would ask for still more (section 6.5), yet the loop bench holds at least 95 degrees at 0 mA with 20 mm, so neither stricter reading binds the built circuit.

| Corner | 0.35 fF/µm | 0.32 fF/µm | compact model's overlap | cubic, 0 and 1 mA |
|---|---|---|---|---|
| tt | 15.9 mm | 17.4 mm | 31.4 mm | 52 and 123 mm |
| slow_cold | 17.5 mm | 19.1 mm | 35.9 mm | 80 and 176 mm |
| fast_hot | 14.3 mm | 15.6 mm | 27.2 mm | 31 and 77 mm |

- Supply rejection is traded for stability. Branch B's PMOS transconductor is referred to vdd, so through its differentiator it feeds supply ripple into the pass gate and, through CC, into vout. The model's PSRR at 100 kHz and 10 mA is 33.2, 33.7 and 31.9 dB at tt, slow_cold and fast_hot with that feed, and 44.7, 46.4 and 41.9 dB without it (model bench in the sign-off run), so the compensation costs 10 to 13 dB there. The psrr bench gives 31.7 to 33.6 dB on the transistors. No feedforward ripple path is in this release.

The light-load bleeder of the pass block (section 5) has no counterpart in the paper either.

## 9 Use

`signoff` is a tool this project needs. It is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` would mean that everything that fails is on the pending list. Both configurations end in `SIGNOFF PASS`.

Two commands do all the set-up on a fresh machine. The first draws the core and runs the whole regulator at the typical corner, bench by bench, and prints its figures. The second is the test command. It runs the measurement and rule-script tests, draws the core, checks the own layout rules on it, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` (the regulator with the core extracted and the model, then the core alone). On the 8-core CI machine, in a fresh clone with an empty HOME on 2026-12-25, `make typical` took 2 min 49 s and `.ci/run`, which calls `make test`, 4 min 36 s, with the model's noise prediction of section 6.3 in both.

```
make typical
make test
```

One bench at one corner is run with `make sim BENCH=loop CORNER=slow_cold`. The benches are function, dc, dropout, loop, load_step, startup, startup_ramp, psrr, iq, changeover and model, and the corners tt, slow_cold and fast_hot. The core's own bench, core_offset, runs with `signoff sim signoff/ldo_core.toml core_offset --corner tt`. Every bench that simulates the core reads its extraction from `build/gds/ldo_core.gds`. `make sim`, `make typical`, the plots and the records draw it first with `make layout`, which takes under a second, while `signoff sim` called directly needs `make layout` to have run once.

The long records and the plots are make targets outside CI. `make record-psrr` runs the psrr bench at nine loads and the model at every corner (under a minute on 3 cores), and `make record-mismatch` runs the dc bench and the model's static budget on 100 fixed-seed samples at every corner (24 minutes on 3 cores). Each writes a CSV and a PNG into `doc/` that name the command and the date, and keeps a failed run as a row with its reason. `make plots` draws the loop-gain, load-step and noise plots from the loop, load_step and model benches. The records' own PNGs are the datasheet's plots of supply rejection and of output error over mismatch.

The Python model, measurements and layout scripts need numpy, scipy, control, pytest and klayout, which `make setup` installs from `requirements.txt`; the plots also need matplotlib. ngspice 45 with the IHP SG13G2 models and KLayout PCells under `$PDK_ROOT` is expected on the machine.
