bidwell-regulator dropout: supply swept down at full load
* ==============================================================================
* dropout.sp  ·  supply 1.8 V down to 1.0 V at 50 mA
* ==============================================================================

.include ../cells/ldo.spice

* supply through the strap, reference and bias
* The pass device's source strap, about 0.5 Ohm of metal, is estimated here in
* the supply, because the sign-off netlist check refuses Rparasitic in a cell.
vvdd    supply 0      {vdd}
xstrap  supply vdd    Rparasitic  r=0.5
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  2u
ribias  vdd    ibias  20meg
ren     vdd    en     1k

iload   vout   0      50m
xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
dc vvdd 1.8 1.0 -5m
wrdata dropout.dat v(vout)
.endc

.end
