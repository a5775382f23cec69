bidwell-regulator startup: enable into 1 mA
* ==============================================================================
* startup.sp  ·  enable rising at 10 us, 1.2 kOhm load
* ==============================================================================

.include ../cells/ldo.spice

* supply ramped up with en low, so no operating point is needed
* The disabled circuit has nodes held only by leakage, where the DC solution
* fails at slow_cold.
vvdd    vdd    0      pwl(0 0 1u {vdd})

* reference and bias
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  2u
ribias  vdd    ibias  20meg

* enable edge of 10 ns through 1 kOhm
ven     ens    0      pwl(0 0 10u 0 10.01u {vdd})
ren     ens    en     1k

rload   vout   0      1.2k
xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
tran 10n 50u 0 10n uic
let start = time*0 + 10u
wrdata startup.dat v(vout) start
.endc

.end
