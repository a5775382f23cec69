bidwell-regulator changeover: small load steps through the bleeder turn-off
* ==============================================================================
* changeover.sp  ·  100 uA load steps from 0 to 1 mA and back
* ==============================================================================

.include ../cells/ldo.spice

* supply, reference, bias and enable
vvdd    vdd    0      {vdd}
vvref   vrefs  0      {vref}
rvref   vrefs  vref   10k
iibias  vdd    ibias  2u
ribias  vdd    ibias  20meg
ren     vdd    en     1k

* staircase load, 1 us edges, 7 us plateaus
vsense  vout   loadn  0
iload   loadn  0      pwl(0 0 5u 0 6u 100u 13u 100u 14u 200u 21u 200u 22u 300u 29u 300u 30u 400u 37u 400u 38u 500u 45u 500u 46u 600u 53u 600u 54u 700u 61u 700u 62u 800u 69u 800u 70u 900u 77u 900u 78u 1000u 85u 1000u 86u 900u 93u 900u 94u 800u 101u 800u 102u 700u 109u 700u 110u 600u 117u 600u 118u 500u 125u 500u 126u 400u 133u 400u 134u 300u 141u 300u 142u 200u 149u 200u 150u 100u 157u 100u 158u 0u 165u 0u)
xdut    vdd 0 vout vref ibias en  ldo

.control
set num_threads=1
tran 10n 165u 0 20n
wrdata changeover.dat v(vout) i(vsense)
.endc

.end
