bidwell-regulator core_offset: error amplifier offset in the closed loop
* ==============================================================================
* core_offset.sp  ·  fb against vref at 1 mA, one mismatch sample a run
* ==============================================================================

* the drawn core comes from the configuration, the rest as schematics
.include ../cells/ldo.spice
.include ../cells/ldo_bias.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_divider.spice
.include ../cells/ldo_cout.spice

* supply, reference and bias
vvdd    vdd    0      {vdd}
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  2u
ribias  vdd    ibias  20meg
ren     vdd    en     1k

iload   vout   0      1m
xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
op
let offset = 1000*(v(xdut.fb)-v(vref))
let size = abs(offset)
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&size"
.endc

.end
