bidwell-regulator loop: return ratio at fb by double injection
* ==============================================================================
* loop.sp  ·  loop broken at fb, Tian double injection
* ==============================================================================

* The top level cannot be broken at fb, so its leaf cells are placed here
* exactly as in ldo.spice, with the injection between divider and amplifier.

.param ibias = 2u cextra = 0

* supply, reference and bias
vvdd    vdd    0      {vdd}
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  {ibias}
ribias  vdd    ibias  20meg
ren     vdd    en     1k

iload   vout   0      {iload}

* capacitance of the supplied domain beside the on-chip 100 pF
cuser   vout   0      {cextra + 1f}

* regulator
xbias     vdd 0 ibias en enb ntail nbias ncas pbias pcas  ldo_bias
xcore     vdd 0 vref fbea vout gate ntail nbias ncas pbias pcas  ldo_core
xpass     vdd 0 gate vout en nbias                        ldo_pass
xdivider  vout fbdiv 0                                    ldo_divider
xcout     vout 0                                          ldo_cout

* No nodeset: a hint at the heavy-load gate level made the slow_cold operating
* point at 50 mA with ibias at 2.4 uA fail outright on the drawn core. Without
* it a few slow_cold points converge through ngspice's transient fallback, and
* the measurement rejects a record whose loop gain is below unity at 10 Hz.

* injection: voltage in series, current into the amplifier side
vinj    fbdiv  fbea   dc 0 ac 1
iinj    0      fbea   dc 0 ac 0

.control
set num_threads=1

* The sweep runs far beyond the crossover, so that every record reaches -180 deg.

* voltage injection
ac dec 40 10 100g
let tv = -v(fbdiv)/v(fbea)
let tvre = real(tv)
let tvim = imag(tv)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 100g
let ti = -i(vinj)/(1+i(vinj))
let tire = real(ti)
let tiim = imag(ti)

wrdata loop.dat ac1.tvre ac1.tvim tire tiim
.endc

.end
