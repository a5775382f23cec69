bidwell-regulator startup: enable into 1 mA
* ==============================================================================
* startup.sp  ·  enable rising at 2 us, 1.2 kOhm load
* ==============================================================================

.include ../cells/ldo.spice

* supply, reference and bias
vvdd    vdd    0      {vdd}
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  2u
ribias  vdd    ibias  20meg

* enable edge of 10 ns through 1 kOhm
ven     ens    0      pwl(0 0 2u 0 2.01u {vdd})
ren     ens    en     1k

rload   vout   0      1.2k
xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
tran 10n 42u 0 10n
let start = time*0 + 2u
wrdata startup.dat v(vout) start
.endc

.end
