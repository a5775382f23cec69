==============================
bidwell-regulator design notes
==============================

Each design failure met on the way is kept below with its cause and fix.
Block figures come from scratch benches of the block alone with ideal bias,
and regulator figures from ``signoff sim`` runs of the named bench, both on
the schematic netlists unless a note names the extracted core. The sign-off
run is ``signoff run signoff/ldo.toml`` of 2026-12-24, with the core
extracted from its layout.

1 Bias
======

1.1 PMOS unit current high
--------------------------

The first PMOS reference leg had an NMOS sink without a cascode, whose drain
sat at 0.58 to 0.84 V while the reference device sat at 0.23 V. Channel-length
modulation raised the PU unit current by 4 % at tt and 6.6 % at fast_hot. An NU
cascode at ncas was added; it leaves saturation at slow_cold, where the error
is -1.7 %.

1.2 Tail reference at the wrong drain voltage
---------------------------------------------

The NT reference diode ran at VDS = VGS (0.5 to 0.7 V), while the amplifier's
tail drain sits at 0.27 to 0.42 V. The tail current then disagreed with the
stage 2 sink and gave -2.6 mV of offset at fast_hot. An NT-size cascode at ncas
now holds the reference drain near 0.31 V, and the offset is within 1.7 mV at
fb.

1.3 Larger PMOS-leg resistor starved the sink
---------------------------------------------

Raising the resistor of the PMOS leg to 170 to 190 kΩ, to put the PU drain
0.25 V below vdd, starved that leg's NMOS sink at slow_cold (PU -3 to -5 %).
The resistor is back at 150 kΩ, and the PU drain sits 0.19 to 0.22 V below
vdd, which is all that 1.55 V leaves.

1.4 Supply rejection lost at the low supply
-------------------------------------------

At slow_cold and 1.55 V the NMOS cascode of the PMOS reference leg sat at
VDS = 0.05 V, far below its VDS,sat of 0.2 V, because the leg stacks the PU
unit's VSG, the 0.3 V resistor drop and two NMOS saturation voltages in 1.55 V.
Its sink node then followed the supply, the leg current moved by about 20 % per
volt, and the tail and branch A currents carried the ripple into n1. The 1 kHz
rejection was 35 dB there against 56 dB at 1.8 V (psrr bench). Which node
carried it came from a scratch AC run printing the ripple on every bias node.

The PU units are now 8/2 µm and their cascodes 24/1 µm, so the cascode's VSG
sits just below the unit's, and the resistor is 85 kΩ. At slow_cold and 1.55 V
the cascode now has 45 mV and the PU unit 70 mV over VDS,sat, and the 1 kHz
rejection is 55 to 58 dB over the corners (psrr bench). The PU unit keeps
35 mV over VDS,sat at fast_hot.

2 Error amplifier
=================

2.1 First-stage gain too low
----------------------------

With RCM at 55 kΩ the first stage gave A1 = 1.05, because the 20/2 µm input
pair at 2 µA is in moderate inversion (gm about 38 µS, not 55 µS). RCM was
raised to 80 kΩ, and later to 110 kΩ for the load step (section 4.1).

2.2 Gain near the top of the gate range
---------------------------------------

The stage 2 PMOS has only about 1 MΩ of output resistance with 0.33 V across it
at fast_hot, so the amplifier alone gives a DC gain from fb to gate of 173 there
(β times gain 151, against 260 planned). A longer or wider device lowered the n1
pole to 11 to 16 MHz and was not kept. The regulator's load regulation at
fast_hot is 1.84 mV over 0 to 50 mA (dc bench), so the shortfall costs little
of the ±24 mV window; it stays open for the polished amplifier.

2.3 Random offset above its budget
----------------------------------

A 100-sample Monte Carlo of the drawn core at tt (core_offset bench, extracted
core) gives 6.02 mV sigma at fb, or 21 mV 3-sigma at vout, against 9 mV
budgeted; before the branch mirrors went to gain 5 it was 4.96 mV. The first
stage sees only its two 100 kΩ load halves at balance, so the 4/0.5 µm PMOS
units of its load, the stage 2 and branch mirrors and the bias chain all add
to it. A 1 µA current into the pass gate moves fb by 2.8 mV (scratch run of
the core_offset deck at tt), so the idle currents of the two branch mirrors,
five times the bias units each, have to cancel closely. The 8-sample
core_input_offset and output_accuracy rows are met.

Larger load units (XM4a and XM4b at 16/2 µm) brought the sigma to 3.51 mV, but
their drain capacitance on n1 and n2 cut the gain margin at slow_cold and 1 mA
from 11.7 to 8.8 dB and the phase margin at no load with 200 pF beside the
on-chip capacitor to 41.7 degrees (loop bench, extracted core). At 8/1 µm they
gave 4.6 mV and cost 1.7 dB of gain margin (schematic), because their longer
channel raised the stage 2 current by 40 %. On the present core, load units of
8/1 and 16/2 µm with XM3 and XM5 narrowed to keep that current gave 5.1 mV
against 5.6 mV (100-sample core_offset runs, schematic, tt), so the stage 2
and branch mirrors now set most of it, and the narrower XM3 raised the release
with ibias at 1.6 µA to 120.0 mV at fast_hot (load_step bench, schematic). A
larger outer load half was tried as well (section 4.13). None was kept, and
the offset stays open for the polished amplifier.

3 Compensation
==============

3.1 Zero too low
----------------

With M9 at 40/1 µm, its gate capacitance (about 11 % of CC) and a branch A
mirror pole near 15 MHz put the 45-degree point of the network's
transadmittance at 1.8 MHz. A shorter, wider M9 (32/0.6 µm), a faster branch A
mirror (12/1.5 µm) and a wider M7 and diode moved it to 2.0 MHz.

3.2 Imbalance into the gate
---------------------------

With M7 and its diode at L = 1 µm, the 0.45 V between their drains pushed
0.45 µA of imbalance into the gate. At L = 1.5 µm it is 0.29 µA.

3.3 Branch A cannot supply the planned pull-up
----------------------------------------------

The plan expected about 40 µA from branch A on a 1 µs load release. The
differentiator passes only CC·dV/dt, so ga moves by about τ·dV/dt (7 mV for
100 mV/µs), and branch A adds under 1 µA over its 6 µA idle on a 1 µs ramp.
The load step is carried by the small-signal loop instead (section 4.1); no
fix in the cell. On the present core, with a branch mirror gain of 5 and the
lower branch A zero, it adds up to 10 µA over its 11 µA idle on the release at
fast_hot (load_step deck with a probe in the branch A output, schematic).

3.4 Branch A mirror pole
------------------------

With 12/1.5 µm devices the branch A mirror had its pole near 17 MHz. In the
regulator the loop gain stays near 0 dB from about 2 to 9 MHz, so that pole
decided where it finally crossed: at slow_cold between 0.2 and 0.6 mA the
margin was 47 to 55 degrees (loop bench). The mirror is now 6/0.75 µm, which
raised the least margin over every corner and load to 81 degrees with RCM at
100 kΩ, and left room to raise RCM to 110 kΩ (section 4.1). The shorter
output devices lower branch A's output resistance; load regulation stays
under 2 mV.

3.5 Miller capacitance spreads over corners
-------------------------------------------

The weak-inversion gm of M7 and M9 goes as 1/T and rppd moves by ±10 %, so the
network's Miller capacitance runs from 12 pF (fast_hot) to 18 pF (slow_cold).
This, with the same trend in the amplifier's transconductance, sets the spread
of the crossover and of the phase margin; the slow_cold corner at 0.4 to 1 mA
has the least margin. A bias current that rises with temperature would flatten
it; not done.

4 Regulator
===========

4.1 Load step at fast_hot
-------------------------

The first whole circuit missed both load-step rows at fast_hot, 131 and 134 mV
(load_step bench). The undershoot occurs within 50 ns of the edge, while the
pass device is still in weak inversion near 1 mA, and is set by how fast the
compensation coupling and stage 2 can pull the gate.

- RCM from 80 to 120 kΩ raised F and gave 107 and 97 mV, but the phase margin
  at slow_cold and 1 mA fell to 38 degrees (loop bench).
- RCM at 100 kΩ gave 116 and 112 mV with 58 degrees at slow_cold. The crossing
  of fast and hot transistors with a 1.55 V supply then missed the undershoot
  row at 120.2 mV.
- Mirror gain K from 3 to 4 gave 101 and 108 mV at fast_hot and 104 and
  111 mV at 1.55 V, with the least margin still 55 degrees. K = 5 lowered the
  margin at slow_cold and 0.6 mA to 42 degrees. A stage 2 sink of 20 µA with RCM
  at 80 kΩ gave no gain.

K = 4 and RCM = 100 kΩ were kept at first. The low-supply crossing stays as two
rows of the project's own. After the branch A mirror was made faster (section
3.4), RCM = 120 kΩ gave 97 and 94 mV at fast_hot but only 58 degrees at
slow_cold and 0 mA, and RCM = 110 kΩ, now kept, gives 97.5 and 100.7 mV at
fast_hot, 100.6 and 103.9 mV at 1.55 V, and at least 66 degrees (sign-off run).

4.2 Quiescent current
---------------------

K = 4 added 2 µA to the compensation network. The divider was halved to 4.7 µA
(32 kΩ rhigh units), which brought the quiescent current at tt to 51.4 µA
(iq bench). The larger bleeder reference of section 4.7 raised it to 52.6 µA.

4.3 Wider pass fingers cost phase margin
----------------------------------------

The pass device was first drawn with 0.8 µm fingers and a replica of four such
fingers. Moving to 4 µm fingers and a one-finger replica, to save output
capacitance, dropped the zero-load margin at slow_cold from 66 to 27 degrees
and raised the fast_hot undershoot to 175 mV (loop and load_step benches). The
loop gain then showed a sharper complex pole pair near 4 MHz. The 0.8 µm
fingers were restored; their output capacitance with the device off is only
0.4 pF more (6.9 against 6.5 pF at tt, from a scratch AC run).

4.4 Replica ratio drifted over corners
--------------------------------------

A 0.8 µm replica against 10 µm pass fingers gave a ratio of 1:15000 at
fast_hot and 1:26500 at slow_cold, because the narrow-width effect did not
track, and the bleeder slope ran from 0.14 to 0.25. The replica now uses the
pass device's own finger width.

4.5 Bleeder slope and mismatch
------------------------------

The first replica path (one 0.76 µm replica, a 0.25 µm² mirror diode) spread the
bleeder slope to 0.09 to 0.34 and the turn-off point to 0.4 to 1.4 mA under
mismatch, and its slope at zero load was 0.27, above the 0.2 rule. A
four-finger replica with a current limit, a 4 µm² diode and a mirror gain of 9
give a slope of at most 0.166 and turn the bleeder off at 0.75 to 0.82 mA
(dc bench at the three corners, rerun with a probe in series with the
bleeder). Its spread under mismatch turned out too wide (section 4.7).

4.6 Operating points that fell back to a transient
--------------------------------------------------

The loop bench at slow_cold and 50 mA found its operating point only through
ngspice's transient fallback; a node hint near the heavy-load gate level fixed
it. The function and startup benches start with en low, where nodes held only
by leakage made the DC solution fail at slow_cold; both now ramp the supply
from zero with en low and skip the operating point.

4.7 Bleeder slope under mismatch
--------------------------------

The bleeder slope was first added as a row with eight mismatch samples at
every corner, and one sample reached 0.214 to 0.237 against the 0.2 rule (dc
bench). The spread came from small weak-inversion devices: a replica of four
0.8 by 0.45 µm fingers, a one-finger sense diode and a 100:1 bleeder mirror.
The replica now has sixteen fingers (1:1562), the replica diode two and the
sense diode two fingers, the reference into the sense node is doubled to
2.2 µA and the bleeder mirror is 50:1, with the replica mirror gain at 5. The
worst sample is 0.174 and the nominal slope 0.16 to 0.17. The replica's
current at 50 mA is 1.9 to 2.1 µA, held by the limit device.

4.8 Gain margin
---------------

The loop gain's shelf near 0 dB ends where the phase falls through -180
degrees at 15 to 20 MHz, so the gain margin is only 5.0 to 6.4 dB at slow_cold
between 0.1 and 1 mA (loop bench); it is 7.4 dB or more elsewhere. No row of the
specification bounds it. The shelf level is about F/(2·K·gm_a), which rises at
slow_cold with the first stage's gain; a first stage whose gain does not rise
in the cold would lower it. It is left for the polished amplifier.

4.9 Gain margin lost to the gate resonance
------------------------------------------

Above the compensation zero the Miller branches act as a conductance Y∞ from
vout into the gate, and with the pass device they form a local loop that
resonates near f0 = (Y∞·gmP/(CG·CO))^0.5/2π, 10 to 15 MHz at 0.2 to 1 mA. The
zero damps it by f0/fz and every pole of the branch mirrors undamps it, so the
loop gain peaked there and the phase fell through -180 degrees on the shelf
(section 4.8). The 2/2 µm units of the branch B mirror put its pole near
20 MHz. Loop bench at slow_cold, 1 mA:

- Stage 2 source at 0.5 µm length and RCM at 65 kΩ gave 10.6 dB, but the
  1 to 50 mA step grew to 126 and 145 mV at fast_hot (load_step bench).
- Mirror gain K from 4 to 6 with CC at 0.67 pF gave 6.4 dB against 7.6 dB: the
  larger Y∞ raised f0 and sharpened the peak.
- Half the pass width (10 mm) gave 75 and 102 mV steps but 4.5 dB, for the same
  reason, and was not kept.

The branch mirrors now use 4/0.5 µm units (9.1 and then 9.5 dB), the stage 2
sink mirror likewise (9.85 dB), and the two branches have separate zeros near
0.85 MHz (branch A, RC 165 kΩ) and 4 MHz (branch B, RC 17 kΩ), as in the
reference paper. The least gain margin over the corners is now 11.9 dB, and
10.3 dB with ibias at 2.4 µA.

4.10 Class-A gate drive
-----------------------

The stage 2 sink was a fixed 16 µA, so a rising load could pull the gate down
with at most 16 µA plus what branch B gave, and the loop needed its full
small-signal gain to meet the step. Widening the branch B output cascodes to
let that branch deliver more current changed the fast_hot step by 1 mV. The
first-stage load is now two resistors meeting at the PMOS gates, so the node
n2 swings opposite to n1. A PMOS at n2 drives an NMOS mirror of gain 4 that
sinks from the gate, and stage 2 idles at 8 µA in each device, both rising
with the error. This saved 6 µA of quiescent current and brought the fast_hot
undershoot from 126 to 86 mV at the same loop gain.

4.11 Release step set by ramp tracking
--------------------------------------

On the 50 to 1 mA release the gate must follow the load for the whole 1 µs
ramp, and the error needed to make that gate current is the current over the
loop transconductance. With the class-AB stage 2 at 50 kΩ load resistance
the release still reached 136 to 142 mV at fast_hot. A capacitor across the
midpoints of the load resistors doubles the first-stage gain below its lag
pole and leaves the gain near the resonance unchanged. The first choices
failed on other rows (loop and load_step benches):

- 50 and 100 kΩ with 2 pF to vdd at each midpoint gave 80 and 92 mV, but the
  slow tail of the lag pulled vout 8 mV below its level after a 1 mV lobe at
  slow_cold, a ring ratio of 6.5.
- 50 and 75 kΩ gave no ring at 2 µA, but 2.5 with ibias at 2.4 µA, and the
  phase margin at no load with 200 pF beside the on-chip capacitor fell to 37
  to 48 degrees.

Equal 50 kΩ halves with 1 pF between the midpoints (lag pole 1.6 MHz, zero
3.2 MHz), together with the lower branch A zero of section 4.9, give 98.6 mV
at fast_hot and 102.3 mV there at 1.55 V, no ring ratio above 0 on the 1 to 50 mA
step, and at least 53.8 degrees with 200 pF.

4.12 Release step with the bias current 20 % low
------------------------------------------------

With ibias at 1.6 µA the 50 to 1 mA release reached 121.9 mV at fast_hot
(load_step bench, extracted core), against 120 mV. The peak falls at the end
of the ramp, where the pass device enters weak inversion and the gate must
move fastest for the last milliamperes. Three attempts, each scored by that
release (load_step bench at fast_hot, 1.6 µA) and by the gain margin at
slow_cold, 1 mA, with ibias at 2.4 µA (loop bench), both on the schematic:

- Stage 2 at five units (XM3 20/0.5 µm in five fingers, sink mirror gain 5)
  gave 107.1 mV, but the gain margin fell from 10.85 to 8.77 dB. With the
  load halves at 40 kΩ, which restores the loop gain, the release went back
  to 121.5 mV: the release is set by the loop gain while the gate tracks the
  ramp, not by how far stage 2 can slew.
- A fifth unit in the branch A mirror alone gave 114.8 mV at 10.71 dB, but
  its 2 µA more idle current into the gate moved vout by -9.2 mV.
- A fifth unit in both branch mirrors, so their idle currents cancel at the
  gate, gave 114.1 mV at 10.72 dB with vout unchanged, and the phase margin
  at no load with 200 pF beside the on-chip capacitor rose from 55 to 71
  degrees. On the extracted core the gain margin was 10.05 dB. Six units gave
  107.7 mV but 10.45 dB on the schematic, which the extraction would take
  under 10 dB.

The branch mirrors now have gain 5, and the first-stage load halves are split
45 and 55 kΩ instead of 50 and 50 kΩ, so the gain near the gain margin falls
by 0.9 dB while the gain along the ramp stays. On the extracted core that
gives 115.5 mV at fast_hot with 1.6 µA and a least gain margin of 10.97 dB
with 2.4 µA (sign-off run). A crossing run outside CI, fast_hot at 1.55 V
with 1.6 µA, gives 120.4 mV; it is on the pending list.

4.13 Larger lag for the release and the offset
----------------------------------------------

Gain 6 in both branch mirrors with 40 and 60 kΩ halves gave 109.7 mV on that
release and 12.43 dB on the schematic, but a larger random offset (section
2.3). A larger outer half raises the first-stage gain at low frequency, which
divides the current errors of stage 2 and the branches, and helps along the
ramp without touching the gain margin. Each was run with gain 6 and 40 kΩ
inner halves:

- 250 kΩ outer halves with 1 pF brought the offset sigma from 6.1 to
  4.0 mV (100-sample core_offset run, schematic, tt) and the steps to 70.6
  and 66.1 mV, but the lag's slow tail left a 14 mV dip after the 33 to 50 mV
  release peak, and a small wiggle of the gate resonance ahead of it made the
  ring ratio 20 at tt and up to 6.4 with mismatch at slow_cold (sign-off run,
  extracted core).
- 150 kΩ outer halves with 1 pF gave a sigma of 4.5 mV and still five ring
  ratios above 1/3 among 44 load_step records at tt and slow_cold
  (schematic).
- 250 kΩ with 2 pF, so the lag ends at 0.16 MHz, cleared every ring ratio,
  but the start-up overshoot rose to 6.5 to 7.2 % (startup and startup_ramp
  benches, extracted core), against 5 %.

The lag stays at 55 kΩ and 1 pF. A lower offset needs a first stage whose
gain does not come from a slow lag, and is left open with the offset itself.

4.14 Steps from zero load
-------------------------

The 0 to 50 mA step and back with 1 µs edges must stay within 120 mV (stretch
rows). At zero load the pass device carries only the bleeder's 100 µA in weak
inversion, so the charge it lacks grows as the square of time, and 100 pF
holds 120 mV only if the gate starts to move within about 20 ns. These
changes were scored by the step at fast_hot (load_step bench):

- The class-AB stage 2 of section 4.10 brought it from the 218 mV of the
  review (schematic) to 170 mV (extracted core).
- Branch mirrors of gain 5 (section 4.12) brought it to 157.7 mV down and
  163.0 mV up (sign-off run, extracted core).
- Gain 6 with 250 kΩ outer load halves and 2 pF (section 4.13) gave 145.6
  and 138.8 mV (schematic), but overshot at start-up.

Each gives the gate more current only in proportion to an error that the loop
has already built up. A fourth change added such a path, off at rest. In each
direction a sensor transistor's gate follows vout through 1 pF and rests at a
diode level through 330 kΩ, a threshold source takes a quarter more than the
sensor's rest current, and the excess of a fast vout step, mirrored 10 times
(falling vout) or 12 times (rising vout), drives the pass gate. On the
schematic it gave 99.8 and 110.4 mV at fast_hot and 107.1 and 117.2 mV with
mismatch (load_step bench). On the extracted core it gave 126.5 mV down at
fast_hot, 129.2 mV at 1.55 V and up to 131.7 mV with mismatch. The dip after
the 1 mA release then crossed its settled level in three slow_cold mismatch
samples (ring ratio up to 0.88). The quiescent current rose to 55.7 µA,
start-up settling to 8.6 µs, and the core to 34,813 µm², mostly the hold
resistors and capacitors, whose 1150 fF of wiring slowed the path (sign-off
run). It was not kept. The rows stay open until a path acts on the pass gate
within tens of nanoseconds on the drawn core as well, and the datasheet says
so.

5 Tools
=======

5.1 Strap resistance outside the pass cell
------------------------------------------

The sign-off netlist check refuses the kit's Rparasitic element inside a cell
("the schematic of ldo_pass has no .subckt Rparasitic, which ldo_pass uses"),
so the estimated 0.5 Ω of pass-device strap resistance cannot sit in ldo_pass.
The dropout bench places it in series with the supply instead, which carries
the same 50 mA, and the dropout at slow_cold is now 68.8 mV with the strap
(dropout bench, extracted core) against 48.7 mV without it. The refusal stays
open on the pending list.

5.2 Operating point of the loop bench
-------------------------------------

The loop bench gave the slow_cold operating point at 50 mA a hint at the
heavy-load gate level. On the present core, with ibias at 2.4 µA, that point
failed outright, gmin and source stepping and ngspice's transient fallback
alike, while hints 50 mV either side converged. Without the hint each of the
89 loop decks of the sign-off run converged when rerun outside it, five of
them through the transient fallback, and the loop measurement rejects a record
whose loop gain is below unity at 10 Hz, so a wrong state cannot pass as a
margin.

5.3 Parallel layout builds
--------------------------

A clean-clone run of the test command once failed in the core's fault
check, because signoff builds the layout for both faults at once and the
kit's PCell library writes its preprocessed modules under fixed names in the
temp folder and deletes them after use. The second build found its file
gone. The layout script now gives the library a temp folder of its own.

5.4 First command on a fresh clone
-----------------------------------

``make typical``, the first command of the datasheet's use section, stopped on
a fresh clone at its first bench, because every bench reads the core's
extraction and only the plot, record and test targets drew the core.
``make sim`` stopped in the same way. Both targets now run ``make layout``
first, which takes under a second, and ``make typical`` ran through every
bench on a fresh clone with an empty HOME.

6 Layout
========

6.1 Wire loads counted as ideal elements
----------------------------------------

The estimated wire loads of the core were kit cparasitic elements in the
netlist. LVS counts them as ideal elements and fails on them, so they left
ldo_core once it was drawn, and the extraction now supplies the real loads.
Wire loads stay in the cells that are not drawn.

6.2 Extracted loads above the estimates
---------------------------------------

The first drawn core gave 2 to 4 times the estimated wire loads (n1 23.9 fF
against 10 fF, 11 to 24 fF on the compensation nodes against 5 to 10 fF). On
that core the gain margin at slow_cold and 1 mA fell to 5.1 dB (loop bench),
which section 4.9 then mended. On the present core the extraction gives 33 fF
on n1, 57 fF on the gate net, 24 fF on the sink mirror line and 20 to 32 fF on
the compensation nodes, 589 fF of wiring in all (core sign-off run), and every
loop row is met on it.

6.3 Instance names clash when flattened
---------------------------------------

The layout script reads the core as one flat list of devices by instance name.
The stage 2 sink diode of the amplifier and the bias diode of branch A were
both named xmd, and the script stopped on the clash. The sink diode is now
XMsn.

6.4 Layout that changed between runs
------------------------------------

The core came out 91.0 or 91.9 µm tall from one run of the layout script to
the next, with the same netlist. The Metal4 spines were placed in an order
that fell back on Python's string hashing where two nets used as many
channels, and that hashing changes with every run. Ties are now broken by net
name, and six runs with different hash seeds gave the same layout (KLayout's
layout comparison).

7 Model
=======

7.1 A composition of the blocks is no model
-------------------------------------------

The first model bench composed the blocks' measured admittance records at
every frequency. It agreed with the whole regulator's .noise to 1e-6 dB and
with the loop bench to 0.2 degrees, because it is the same linear circuit cut
at its ports. It showed that the block decks are right, but it took no gain,
gm or capacitance as a parameter. The model is now a lumped network of the
mapping's scalars (``model/network.py``), and the composition stays beside it
as a check of the decks (``model/composition.py``). The lumped network agreed
with .noise within 0.00003 dB at 10 kHz and 0.6 dB up to 10 MHz, and reads 1
to 4 degrees high in phase margin (model bench, extracted core). Its noise was
still the blocks' own .noise spectra referred through the network, so that
agreement tested the network's gains and no noise equation; section 7.6
replaces it.

7.2 The paper's closed forms do not carry over
----------------------------------------------

With this design's block figures, Eq. 11 of the reference paper puts the
crossover at 3.3 to 9.8 MHz at tt, against 1.4 to 1.8 MHz on the loop bench,
and Eq. 28 gives 5.9 to 52.3 degrees against 98 to 111. The cubic of Eqs. 17
to 20 puts the complex pair in the right half-plane at 20 mm at 0 and 1 mA at
every corner. Three causes were found by reading the equations against the
mapping. The factor of 4 in Eqs. 16 and 17 belongs to the paper's pair of
equal branches and raises the crossover fourfold. The paper's Miller term
(gm8 + gm10)·RC·CC takes branch A's time constant for both branches, where
branch B's is 4.6 times shorter. Eq. 12 holds gm1·R_O1·gm3 (about 190 µS), while the
class-AB stage 2 doubles the measured transconductance (386 µS). The forms are
kept as the paper writes them, their figures are printed beside the
simulated ones, and both misses are on the pending list. No correction was
tried.

7.3 Drain capacitance of the pass device
----------------------------------------

The pass block's admittance at vout looked like about 280 pF below 1 MHz.
That is the kit's substrate network (the body effect through the well
resistance), not junction capacitance. Cdb,P is therefore taken from the
compact model's operating point (3.4 pF at tt), and gm, gds, Cgs and Cgd from
the admittances, where they agree with the compact model.

7.4 n1 capacitance from the wrong pole
--------------------------------------

C_O1 was first found from the -3 dB point of the first stage's response, and
came out at 1.8 pF, because that point is the lag pole of the split load near
1.4 MHz. The first stage is now fitted with a lag zero, a lag pole and the n1
pole below 20 MHz (worst point 5 % off), and C_O1 is the compact model's
capacitance at n1 with the extracted wiring (63 fF).

7.5 ngspice save line too long
------------------------------

A save line listing every operating-point vector of the block deck made
ngspice stop with only "too many args". The bench now saves in several lines
and treats that message as a failed run.


7.6 Output noise from device equations
--------------------------------------

The model's noise was the blocks' .noise spectra referred through its
network, so model_noise_agreement read 0.00003 dB and tested no noise
equation. ``model/noise.py`` now predicts it: 4kT·γ·gm and K(f)·gm²/(W·L) for
each MOS at its operating point, 4kT/R for each resistor, each referred
through the model's gains. γ and K(f) of each type come from one 4/0.5 µm
unit at 2 µA, run by the model bench at each corner. The block spectra are
printed beside it as a cross-check. Model bench, ``signoff sim
signoff/ldo.toml model --corner CORNER`` on 2026-12-25, extracted core:
199.6, 178.2 and 232.4 nV/√Hz predicted against 199.1, 178.2 and 231.1 from
ngspice at tt, slow_cold and fast_hot (0.021, 0.002 and 0.051 dB).

Failures met on the way:

- The first prediction read 602.7 nV/√Hz at tt, 9.6 dB high, with the bias
  cell's nbias diode at 568 nV/√Hz against 0.37 from ngspice. The nbias line
  also feeds the pass block's reference sink, whose path ends at vout, and
  its transfer (a current into vout, through the bleeder's gain near 50) was
  added to the gate-side paths of branches A and B as if it were a current
  into the gate. Fix: that path goes through the output impedance to vout
  and is brought back to the gate's port before the sum. Branch A's path
  (through the pbias leg) and branch B's then cancel, as in ngspice, and the
  nbias diode reads 0.33 nV/√Hz.
- At slow_cold the bench stopped on a negative gm: an extracted dummy PMOS
  with every terminal on vdd reports gm = -7.4e-144 S. A gm or gds between
  -1e-15 S and zero is now read as zero; anything below still fails.
- The sense node of the pass block was first taken at the sense diode's
  1/gm. At 10 mA the bleeder is off and the node is held by the other
  devices' gds, so the devices at that node read 110 to 134 dB above ngspice
  at tt; the node's conductance now includes every gds on it.

What the equations leave out, with its size at 10 kHz:

- PSP's flicker coefficient depends on length and inversion. One unit's K
  reads branch B's 8/0.6 µm devices at 0.5 µA per finger 1.3 dB high and the
  10/2 µm input devices 0.2 to 0.5 dB low.
- The kit's rhigh makes flicker noise beside its thermal noise (8.6 nV/√Hz of
  the top unit's 26.1 at slow_cold). The divider reads 0.5 to 0.7 dB low.
- The bias cell's resistors, the en resistor, the extraction's floating-node
  resistors and the capacitors' series resistance get no noise in the model;
  ngspice finds 0.006 to 0.029 nV/√Hz in them.
- The pass block's devices make 0.06 nV/√Hz or less in ngspice. The pass
  device reads 10 to 11 dB low and the bleeder within 5 dB. The reference,
  replica and sense devices, which reach vout in ngspice through paths the
  model leaves out (such as the replica's gate capacitance to the pass
  gate), read 5 to 196 dB low, at 0.0003 nV/√Hz or less in ngspice.
