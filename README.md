# bidwell-regulator

bidwell-regulator is a low-dropout regulator IP for IHP SG13G2 that powers the 1.2 V digital domain of a wearable SoC. It takes a 1.55 to 1.95 V supply, a 1.05 V reference and a 2 µA bias current, and delivers 1.2 V at 0 to 50 mA into 100 pF of on-chip cap_cmim from -20 to 85 °C. It is a three-stage regulator made of an NMOS-input error amplifier, a class-AB second stage and a 20 mm PMOS pass device. Dual frequency compensation, after the reference paper (section 3.2.2), closes two differentiator and current-amplifier branches from the output to the pass gate. The error amplifier and the compensation are drawn as one cell, ldo_core, and signed off on its extracted netlist. They act as an amplified Miller capacitor around the pass device and place left-half-plane zeros near the crossover, so the loop holds its phase margin from zero to full load with only 100 pF at the output.

Every MOS is sg13_hv (thick oxide), the compensation resistors are rppd, the capacitors cap_cmim and the divider rhigh. All circuits are hand-written SPICE, simulated in ngspice.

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
| Model noise agreement at 10 kHz | ≤ 2 dB | not measured | model bench not built | model |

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

The drawn core has a sign-off of its own, `signoff run signoff/ldo_core.toml` on 2026-12-24, which ends in SIGNOFF PASS. DRC gives zero errors and LVS matches. The extraction adds 589 fF of wiring. The input offset at fb over 8 mismatch samples at each corner is at most 7.07 mV against 10.5 mV, half of the 2 % output window referred to fb, as the row's description derives it. A circuit fault (a load resistor of the first stage returned to vdd) and a layout fault (MIM plates swapped) are both caught.

Crossings of the ranges were run once, outside CI, by rerunning the sign-off decks of the dc, dropout, loop, load_step, startup, startup_ramp, changeover, psrr and iq benches at slow_cold with 1.95 V, fast_hot with 1.55 V, ss transistors with bcs passives and ff transistors with wcs passives. Every row held there except the release with ibias at 1.6 µA and fast_hot transistors at 1.55 V together, which reached 120.4 mV (extracted core). A 100-sample Monte Carlo of the core at tt (core_offset bench, extracted core) gives 6.02 mV sigma of input offset, against 2.6 mV planned. Both are on the pending list.

The loop gain and the load step at the three corners are plotted below. Both plots are generated by `doc/plots.py` (`make plots`), which runs the loop and load_step benches with `signoff sim` on the extracted core.

![Return ratio at fb](doc/loop_gain.png)

![Load step](doc/load_step.png)

Open items are listed in `signoff/pending`, which the test command prints. They are the Python model with its noise agreement row and its planted fault, the pass device's strap (refused by the sign-off netlist check), the steps from zero load, the crossing above, and the figures of the plan that the built circuit does not reach.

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

## 6 Layout

The core is drawn by one script, `layout/ldo_core.py` (`make layout`), from the kit's PCells (library SG13_dev). The script reads each device's w, l and ng from `cells/ldo_core.spice` by instance name, so layout and schematic cannot drift. Each matched group (the input pair, the tail units, the stage 1 load units with XM5, the stage 2 sink mirror, each branch's bias diode and transconductor, each branch mirror and the cascodes of branch B) is one row of single-finger units in an order symmetric about its middle, with dummies at both ends, so the pair sits in common centroid and the mirrors are interdigitated. Both compensation branches are drawn alike. Every row carries a tie strip along its foot (a substrate tie under NMOS, an n-well tie under PMOS), nets run in straight tracks on Metal2 to Metal4, and every port is labelled on metal. The GDS is built into `build/` and is not kept in the repository.

![Drawn core](doc/ldo_core_layout.png)

The core measures 218.4 × 91.0 µm (19,885 µm²) with 50 devices. `layout/plot_core.py` (`make layout-plot`) draws the picture above from the GDS. An own rule script, `layout/rules.py` (`make rules`), measures the kit's LU.b substrate-tie distance and the wide-line spacing of Metal1 to Metal5 and TopMetal2 on the core's GDS, and reports zero violations. Its tests build small layouts in memory.

## 7 Changes from the 0.18 µm original

The reference paper describes the technique in a 0.18 µm low-voltage process. This IP differs from it as listed below.

- Every MOS is thick-oxide sg13_hv, because a supply of up to 1.95 V exceeds the rating of the thin-oxide devices. The error amplifier has an NMOS input pair, because the reference is 1.05 V and the feedback node sits at the same level. The paper's internal 0.635 V reference is replaced by a 1.05 V reference from outside, with β = 7/8.
- The load is cut from 150 mA to 50 mA, which is what the 1.2 V digital domain needs.
- The paper's stability inequality (Eq. 26), W ≥ (CO + CC,tot)/(20·Cgs,ov − Cgd,ov), was recomputed with this kit's overlap capacitance. With the Process Specification's HV PMOS Miller capacitance of 0.35 fF/µm, CO = 100 pF plus about 7 pF of pass-device drain capacitance and CC,tot = 2 pF, the bound is 16.4 mm at tt. At slow_cold, with cap_cmim 10% high, it is 18.0 mm, or 19.6 mm at the low end of the overlap range (0.32 fF/µm), so W = 20 mm. The compact model's own overlap (0.17 fF/µm per side, divided by 1.04 at ss) would give 34 mm at tt and 38 mm at slow_cold. The loop bench shows 100.8° at zero load at slow_cold with 20 mm (sign-off run, extracted core). These bounds are a hand calculation; the drain capacitance comes from a separate AC run of the pass device alone that is not part of the project's benches.
- Supply rejection is traded for stability. Branch B's PMOS transconductor is referred to vdd and injects ripple into the pass gate, and the compensation network lowers the gate's resistance. PSRR at 100 kHz is 31.7 to 33.6 dB over the corners (sign-off run, extracted core), with no feedforward ripple path in this release.
- A light-load bleeder in the pass block, absent from the paper, holds about 100 µA in the pass device at zero load.

## 8 Use

`signoff` is a tool this project needs. It is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list, and the regulator's configuration ends there until the model is built.

Two commands do all the set-up on a fresh machine. The first runs the whole regulator at the typical corner, bench by bench, and prints its figures. The second is the test command. It runs the measurement and rule-script tests, draws the core, checks the own layout rules on it, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` (the regulator with the core extracted, then the core alone). On the 8-core CI machine a run of `.ci/run` from a clean clone took 4 min 35 s on 2026-12-24.

```
make typical
make test
```

One bench at one corner is run with `make sim BENCH=loop CORNER=slow_cold`. The benches are function, dc, dropout, loop, load_step, startup, startup_ramp, psrr, iq and changeover, and the corners tt, slow_cold and fast_hot. The core's own bench, core_offset, runs with `signoff sim signoff/ldo_core.toml core_offset --corner tt`. Every bench that simulates the core needs `build/gds/ldo_core.gds`, which `make layout` builds.

The Python measurements and the layout scripts need numpy, pytest and klayout, which `make setup` installs from `requirements.txt`. ngspice 45 with the IHP SG13G2 models and KLayout PCells under `$PDK_ROOT` is expected on the machine.
