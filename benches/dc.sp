bidwell-regulator dc: output error over load
* ==============================================================================
* dc.sp  ·  load sweep 0 to 50 mA at the supply given
* ==============================================================================

.include ../cells/ldo.spice

* supply, reference and bias
vvdd    vdd    0      {vdd}
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  2u
ribias  vdd    ibias  20meg
ren     vdd    en     1k

iload   vout   0      0
xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
dc iload 0 50m 0.1m

* worst error over the sweep
let error = 100*vecmax(abs(v(vout)-1.2))/1.2
let regulation = 1000*(v(vout)[0]-v(vout)[500])
let gate_light = v(xdut.gate)[0]
let gate_full = v(xdut.gate)[500]
let headroom = 1000*(v(vdd)[0]-gate_light)
echo "vout_error_pct = $&error"
echo "load_regulation_mv = $&regulation"
echo "gate_0ma_v = $&gate_light"
echo "gate_50ma_v = $&gate_full"
echo "gate_headroom_0ma_mv = $&headroom"

* supply current against load, for the bleeder slope
let supply = -i(vvdd)
wrdata dc.dat supply
.endc

.end
