bidwell-regulator load_step: low level to 50 mA and back
* ==============================================================================
* load_step.sp  ·  low level to 50 mA and back, 1 us edges
* ==============================================================================

.include ../cells/ldo.spice

.param ilow = 1m ibias = 2u

* supply, reference and bias
vvdd    vdd    0      {vdd}
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  {ibias}
ribias  vdd    ibias  20meg
ren     vdd    en     1k

* rising edge at 20 us, falling edge at 50 us
iload   vout   0      pwl(0 {ilow} 20u {ilow} 21u 50m 50u 50m 51u {ilow})
xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
tran 10n 80u 0 10n
let rise = time*0 + 20u
let fall = time*0 + 50u
wrdata load_step.dat v(vout) rise fall
.endc

.end
