* ==============================================================================
* ldo_bias.spice  ·  wide-swing cascode bias mirror with enable
* ==============================================================================

.subckt ldo_bias vdd vss ibias en enb ntail nbias ncas pbias pcas

* enable inverter
XMinvp   enb    en     vdd    vdd   sg13_hv_pmos  w=1u    l=0.45u  ng=1   $ logic only, no static current
XMinvn   enb    en     vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ logic only, no static current

* nmos reference
* The input current drops about 0.3 V across the resistor, which lifts the cascode gate above the diode gate.
XRin     ibias  ncas   vss          rppd          w=0.5u  l=2u     b=0    $ short link from the pin, 2 mV
XRn      ncas   nbias  vss          rppd          w=0.5u  l=290u   b=0    $ 150 kOhm, IR near 0.3 V at 2 uA
XMnc0    nbias  ncas   nref   vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode, reference drain at 0.2 to 0.3 V
XMn0     nref   nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU, diode through its cascode

* pmos reference leg
XMnc1    pcas   ncas   nleg   vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode, 45 mV above VDS,sat at slow_cold and 1.55 V
XMn1     nleg   nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU, 2 uA
XRp      pbias  pcas   vss          rppd          w=0.5u  l=164u   b=0    $ 85 kOhm, splits the 1.55 V headroom between XMp1 and XMnc1
XMpc1    pbias  pcas   pref   vdd   sg13_hv_pmos  w=24u   l=1u     ng=1   $ PU cascode, wide so its VSG sits below the unit's
XMp1     pref   pbias  vdd    vdd   sg13_hv_pmos  w=8u    l=2u     ng=1   $ PU, diode through its cascode, VSD 0.22 V

* tail reference leg
XMp2     ptail  pbias  vdd    vdd   sg13_hv_pmos  w=8u    l=2u     ng=1   $ PU, 2 uA
XMpc2    ntail  pcas   ptail  vdd   sg13_hv_pmos  w=24u   l=1u     ng=1   $ PU cascode
XMtc0    ntail  ncas   tref   vss   sg13_hv_nmos  w=20u   l=2u     ng=2   $ NT-size cascode, holds the NT drain near 0.35 V like the tail
XMt0     tref   ntail  vss    vss   sg13_hv_nmos  w=20u   l=2u     ng=2   $ NT, diode through its cascode, weak inversion

* enable switches
XMsnb    nbias  enb    vss    vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1   $ off state, pulls nbias to vss
XMsnc    ncas   enb    vss    vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1   $ off state, sinks the input current
XMsnt    ntail  enb    vss    vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1   $ off state, pulls ntail to vss
XMspb    pbias  en     vdd    vdd   sg13_hv_pmos  w=1u    l=0.45u  ng=1   $ off state, pulls pbias to vdd
XMspc    pcas   en     vdd    vdd   sg13_hv_pmos  w=1u    l=0.45u  ng=1   $ off state, pulls pcas to vdd

* wire loads
* Each bias line runs across the core to every block.
xwirenbias  nbias  vss                cparasitic    c=30f                   $ about 150 um
xwirencas   ncas   vss                cparasitic    c=30f                   $ about 150 um
xwirentail  ntail  vss                cparasitic    c=15f                   $ to ldo_ea only
xwirepbias  pbias  vss                cparasitic    c=15f                   $ to ldo_comp only
xwirepcas   pcas   vss                cparasitic    c=15f                   $ to ldo_comp only

.ends ldo_bias
