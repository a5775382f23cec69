bidwell-regulator psrr: supply rejection at a given load
* ==============================================================================
* psrr.sp  ·  AC on the supply, load set by iload
* ==============================================================================

.include ../cells/ldo.spice

.param iload = 10m

* supply with the AC stimulus, reference and bias
vvdd    vdd    0      dc {vdd} ac 1
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  2u
ribias  vdd    ibias  20meg
ren     vdd    en     1k

iload   vout   0      {iload}
xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
ac dec 20 10 100meg
meas ac gain_100k find vdb(vout) at=100k
meas ac gain_1k   find vdb(vout) at=1k
let rejection = -gain_100k
let rejection_low = -gain_1k
echo "psrr_100k_db = $&rejection"
echo "psrr_1k_db = $&rejection_low"

* rejection against frequency, for the records
let psrr_db = -vdb(vout)
wrdata psrr.dat psrr_db
.endc

.end
