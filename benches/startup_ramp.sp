bidwell-regulator startup_ramp: enable during a slow supply ramp
* ==============================================================================
* startup_ramp.sp  ·  100 us supply ramp, en at 1.5 V or tied high
* ==============================================================================

.include ../cells/ldo.spice

.param tied = 0
.param ten = {100u*1.5/vdd}

* supply ramp to the corner's level
vvdd    vdd    0      pwl(0 0 100u {vdd})

* reference and bias
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  2u
ribias  vdd    ibias  20meg

* en rises as vdd crosses 1.5 V, then follows vdd; tied high it follows vdd throughout
ven     ens    0      pwl(0 0 {ten} {tied ? 1.5 : 0} {ten + 10n} 1.5 100u {vdd})
ren     ens    en     1k

* marker of the edge the settling is timed from, read by the post-processing
vmark   mark   0      {tied ? 10n : ten}

rload   vout   0      1.2k
xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
tran 10n 150u 0 20n uic
wrdata startup.dat v(vout) v(mark)
.endc

.end
