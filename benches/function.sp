bidwell-regulator function: enable, load step and supply step
* ==============================================================================
* function.sp  ·  whole regulator through its main sequence
* ==============================================================================

.include ../cells/ldo.spice
.param vstep = {vdd < 1.7 ? 1.95 : 1.55}

* supply ramped up with en low, then stepped to the other end of its range
* The disabled circuit has nodes held only by leakage, where the DC solution
* fails at slow_cold, so the run starts from zero instead.
vvdd    vdd    0      pwl(0 0 1u {vdd} 120u {vdd} 121u {vstep})

* reference and bias through real source impedance
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  2u
ribias  vdd    ibias  20meg

* enable at 5 us
ven     ens    0      pwl(0 0 5u 0 5.01u {vdd})
ren     ens    en     1k

* 1 mA, then 50 mA from 40 to 80 us
rload   vout   0      1.2k
iload   vout   0      pwl(0 0 40u 0 41u 49m 80u 49m 81u 0)

xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
tran 10n 160u 0 20n uic

* settled error at the end of each phase
meas tran v_enable  find v(vout) at=39u
meas tran v_full    find v(vout) at=79u
meas tran v_light   find v(vout) at=119u
meas tran v_supply  find v(vout) at=159u
let worst = max(max(abs(v_enable-1.2), abs(v_full-1.2)), max(abs(v_light-1.2), abs(v_supply-1.2)))
let error = 100*worst/1.2
echo "vout_error_pct = $&error"
.endc

.end
