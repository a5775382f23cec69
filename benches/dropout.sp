bidwell-regulator dropout: supply swept down at full load
* ==============================================================================
* dropout.sp  ·  supply 1.8 V down to 1.0 V at 50 mA
* ==============================================================================

.include ../cells/ldo.spice

* supply, reference and bias
vvdd    vdd    0      {vdd}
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
