bidwell-regulator iq: supply current at full load
* ==============================================================================
* iq.sp  ·  idle current from a transient at 50 mA
* ==============================================================================

.include ../cells/ldo.spice

* supply, reference and bias; the bias source draws from vdd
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
tran 10n 20u 0 50n

* supply current less the load, averaged once settled
meas tran source_current avg i(vvdd) from=15u to=20u
let idle = 1e6*(-source_current - 50m)
echo "iq_ua = $&idle"
.endc

.end
