# bidwell-regulator

bidwell-regulator is a low-dropout regulator IP for IHP SG13G2 that powers the 1.2 V digital domain of a wearable SoC. It takes a 1.55 to 1.95 V supply, a 1.05 V reference and a 2 µA bias current, and delivers 1.2 V at 0 to 50 mA into 100 pF of on-chip cap_cmim from -20 to 85 °C. It is a three-stage regulator: an NMOS-input error amplifier, a PMOS common-source second stage and a 20 mm PMOS pass device. Dual frequency compensation, after the reference paper (section 3.2.2), closes two differentiator and current-amplifier branches from the output to the pass gate. They act as an amplified Miller capacitor around the pass device and place left-half-plane zeros near the crossover, so the loop holds its phase margin from zero to full load with only 100 pF at the output.

Every MOS is sg13_hv (thick oxide), the compensation resistors are rppd, the capacitors cap_cmim and the divider rhigh. All circuits are hand-written SPICE, simulated in ngspice.

## 1 Block diagram

The signal path and the bias distribution are shown below.

```
            vdd ──────────┬──────────────┬───────────────┐
                          │              │               │
  vref ──►┌──────────┐ n1 │ ┌────────┐   │  gate   ┌─────┴─────┐
          │ ldo_ea   │────┼►│ PMOS CS│───┼────────►│ ldo_pass  │──┬──► vout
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

The figures below come from one sign-off run, `signoff run signoff/ldo.toml` on 2026-12-24, on the schematic netlists of the six leaf cells (no layout is extracted yet). Each figure is the worst over the three corners of the specification (tt, slow_cold and fast_hot), with mismatch where the row asks for it. The bench and the corner where the worst value occurs are named in each row.

| Row | Limit | Worst figure | Bench, corner | Source |
|---|---|---|---|---|
| Output error, typical corner | ≤ 2 % | 0.075 % | function, tt | schematic |
| Output error, every corner | ≤ 2 % | 0.19 % | function, fast_hot | schematic |
| Output accuracy, load, supply and 8 mismatch samples | ≤ 2 % | 0.73 % | dc, fast_hot, 1.55 V, sample 2 | schematic |
| Dropout at 50 mA | ≤ 250 mV | 48.8 mV | dropout, slow_cold | schematic |
| Phase margin at 0, 1 and 50 mA | ≥ 45° | 62.5° | loop, slow_cold, 1 mA | schematic |
| Phase margin at 0 mA (stretch) | ≥ 60° | 79.3° | loop, slow_cold | schematic |
| Undershoot, 1 to 50 mA in 1 µs | ≤ 120 mV | 104.6 mV | load_step, fast_hot | schematic |
| Overshoot, 50 to 1 mA in 1 µs | ≤ 120 mV | 109.1 mV | load_step, fast_hot | schematic |
| Start-up settling to 2 %, 1 mA | ≤ 20 µs | 2.97 µs | startup, slow_cold | schematic |
| Start-up overshoot | ≤ 5 % | 0 % | startup, every corner | schematic |
| PSRR at 100 kHz, 10 mA | ≥ 22 dB | 28.9 dB | psrr, fast_hot | schematic |
| PSRR at 100 kHz (stretch) | ≥ 28 dB | 28.9 dB | psrr, fast_hot | schematic |
| Quiescent current at 50 mA, 1.8 V | ≤ 60 µA | 51.4 µA | iq, tt | schematic |
| Model noise agreement at 10 kHz | ≤ 2 dB | not measured | model bench not built | model |

The project adds rows of its own, judged in the same run. They cover the bleeder's turn-off between 0 and 1 mA and the worst crossing of the ranges found outside the corners.

| Row | Limit | Worst figure | Bench, corner | Source |
|---|---|---|---|---|
| Phase margin at 0.1 to 0.8 mA | ≥ 45° | 54.5° | loop, slow_cold, 0.4 mA | schematic |
| Ringing late in each 100 µA step, 0 to 1 mA and back | ≤ 1 mV | 0.00005 mV | changeover, tt | schematic |
| Undershoot, fast and hot at 1.55 V | ≤ 120 mV | 106.1 mV | load_step, fast_hot, 1.55 V | schematic |
| Overshoot, fast and hot at 1.55 V | ≤ 120 mV | 112.9 mV | load_step, fast_hot, 1.55 V | schematic |

Open items are listed in `signoff/pending`, which the test command prints. They are the Python model and its noise agreement row, the drawn core (ldo_ea with ldo_comp) with its configuration of kind analog, and the planted faults.

## 3 Ports

The top cell `ldo` (cells/ldo.spice) has the ports given below.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.55 to 1.95 V | input supply |
| vss | ground | 0 V | ground and substrate |
| vout | output | 1.2 V | regulated output, 0 to 50 mA, 100 pF on chip |
| vref | input | 1.05 V | reference, driven through 10 kΩ in every bench |
| ibias | input | 2 µA into the pin | bias current, sunk by an NMOS diode |
| en | input | vdd-referred CMOS | high enables; low turns every bias off and pulls the pass gate to vdd |

## 4 Blocks

Each leaf cell is one SPICE subcircuit under `cells/`, with the reason for each device size beside it. The cells are listed below with their current at tt and 50 mA.

| Cell | Contents | Current |
|---|---|---|
| ldo_bias | self-biased wide-swing cascode mirror from ibias, enable inverter and off switches | 2 µA in, 4 µA own legs |
| ldo_ea | NMOS pair with PMOS mirror load and RCM (100 kΩ rppd) from n1 to the mirror's diode node, PMOS common-source stage 2 with a cascoded 16 µA sink | 20 µA |
| ldo_comp | branches A and B, I_BC = 2 µA, mirror gain K = 4, RC = 33 kΩ rppd, CC = 1 pF cap_cmim | (4 + K) × I_BC = 16 µA |
| ldo_pass | 20 mm sg13_hv_pmos (L = 0.45 µm, 0.8 µm fingers), 1:6250 replica, light-load bleeder, enable pull-up | about 3 µA besides the load |
| ldo_divider | eight 32 kΩ rhigh units, β = 7/8 | 4.7 µA |
| ldo_cout | twenty 5 pF cap_cmim units | none |

The bleeder sinks 100 to 109 µA from vout at zero load over the corners, so the pass device always carries enough current for a useful output pole. It fades linearly as the replica current rises and is off from 0.75 to 0.82 mA of load. Its current falls by at most 0.17 of each rise in pass current (these figures come from the dc bench at each corner without mismatch, rerun outside sign-off with a probe in series with the bleeder), because gate, replica and bleeder form a second signal path beside the pass device, and a steep turn-off would add a lagging path near the crossover.

The kit's MOS subcircuits compute junction areas and perimeters from w and ng. Estimated wire loads are the kit's cparasitic on the bias lines, n1, the compensation nodes and the pass gate. The strap resistance of the pass device (about 0.5 Ω, 25 mV at 50 mA) is not modelled, because the sign-off netlist check refuses the kit's Rparasitic element; the dropout figure above excludes it.

## 5 Changes from the 0.18 µm original

The reference paper describes the technique in a 0.18 µm low-voltage process. This IP differs from it as listed below.

- Every MOS is thick-oxide sg13_hv, because a supply of up to 1.95 V exceeds the rating of the thin-oxide devices. The error amplifier has an NMOS input pair, because the reference is 1.05 V and the feedback node sits at the same level. The paper's internal 0.635 V reference is replaced by a 1.05 V reference from outside, with β = 7/8.
- The load is cut from 150 mA to 50 mA, which is what the 1.2 V digital domain needs.
- The paper's stability inequality (Eq. 26), W ≥ (CO + CC,tot)/(20·Cgs,ov − Cgd,ov), was recomputed with this kit's overlap capacitance. With the Process Specification's HV PMOS Miller capacitance of 0.35 fF/µm, CO = 100 pF plus about 7 pF of pass-device drain capacitance and CC,tot = 2 pF, the bound is 16.4 mm at tt. At slow_cold, with cap_cmim 10% high, it is 18.0 mm, or 19.6 mm at the low end of the overlap range (0.32 fF/µm), so W = 20 mm. The compact model's own overlap (0.17 fF/µm per side, divided by 1.04 at ss) would give 34 mm at tt and 38 mm at slow_cold. The loop bench nevertheless shows 79° at zero load at slow_cold with 20 mm. These bounds are a hand calculation; the drain capacitance comes from a separate AC run of the pass device alone that is not part of the project's benches.
- Supply rejection is traded for stability. Branch B's PMOS transconductor is referred to vdd and injects ripple into the pass gate, and the compensation network lowers the gate's resistance. PSRR at 100 kHz is 28.9 to 30.1 dB over the corners, with no feedforward ripple path in this release.
- A light-load bleeder in the pass block, absent from the paper, holds about 100 µA in the pass device at zero load.

## 6 Use

`signoff` is a tool this project needs. It is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from it is signed off; `SIGNOFF OPEN` means that everything that fails is on the pending list.

Two commands do all the set-up on a fresh machine. The first runs the whole regulator at the typical corner, bench by bench, and prints its figures. The second passes the tests: the measurement tests, then `signoff run` on each configuration in `signoff/`, after printing `signoff/pending`.

```
make typical
make test
```

One bench at one corner is run with `make sim BENCH=loop CORNER=slow_cold`. The benches are function, dc, dropout, loop, load_step, startup, psrr, iq and changeover, and the corners tt, slow_cold and fast_hot.

The Python measurements need numpy and pytest, which `make setup` installs from `requirements.txt`. ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT` is expected on the machine.
