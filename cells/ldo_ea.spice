* ==============================================================================
* ldo_ea.spice  ·  error amplifier, two stages
* ==============================================================================

.subckt ldo_ea vdd vss vref fb gate ntail nbias ncas

* stage 1 tail
XMt1     tail   ntail  vss    vss   sg13_hv_nmos  w=20u   l=2u     ng=2   $ NT, 2 uA, weak inversion, VDS,sat under 0.12 V
XMt2     tail   ntail  vss    vss   sg13_hv_nmos  w=20u   l=2u     ng=2   $ NT, 2 uA

* stage 1 input pair
XM1      diode  vref   tail   vss   sg13_hv_nmos  w=20u   l=2u     ng=2   $ 2 uA, weak inversion for gm, 40 um^2 for offset
XM2      n1     fb     tail   vss   sg13_hv_nmos  w=20u   l=2u     ng=2   $ matched to XM1

* stage 1 mirror load
* The resistor carries no current at balance, so the mirror sets no systematic offset.
XM4a     diode  diode  vdd    vdd   sg13_hv_pmos  w=4u    l=1u     ng=1   $ 2 uA, one finger of M3, short L keeps n1 under 0.2 pF
XM4b     n1     diode  vdd    vdd   sg13_hv_pmos  w=4u    l=1u     ng=1   $ matched to XM4a
XRcm     n1     diode  vss          rppd          w=0.5u  l=215u   b=0    $ RCM 110 kOhm, A1 near 2, fast enough for the 1 us load edge

* stage 2 source
* At the diode's gate voltage XM3 carries exactly the sink current, 8 times the load's 2 uA.
XM3      gate   n1     vdd    vdd   sg13_hv_pmos  w=32u   l=1u     ng=8   $ 16 uA, 8x the load, overdrive 0.13 V, 0.09 pF at n1

* stage 2 sink
XMs1     gate   ncas   sink1  vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode
XMs2     gate   ncas   sink2  vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode
XMs3     gate   ncas   sink3  vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode
XMs4     gate   ncas   sink4  vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode
XMs5     gate   ncas   sink5  vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode
XMs6     gate   ncas   sink6  vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode
XMs7     gate   ncas   sink7  vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode
XMs8     gate   ncas   sink8  vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU cascode
XMk1     sink1  nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU sink, 2 uA
XMk2     sink2  nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU sink, 2 uA
XMk3     sink3  nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU sink, 2 uA
XMk4     sink4  nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU sink, 2 uA
XMk5     sink5  nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU sink, 2 uA
XMk6     sink6  nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU sink, 2 uA
XMk7     sink7  nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU sink, 2 uA
XMk8     sink8  nbias  vss    vss   sg13_hv_nmos  w=4u    l=2u     ng=1   $ NU sink, 2 uA

* wire loads
xwiren1    n1     vss                 cparasitic    c=10f                   $ n1 to XM3 gate, about 50 um
xwirediode diode  vss                 cparasitic    c=5f                    $ mirror gate line
xwiretail  tail   vss                 cparasitic    c=5f                    $ common-centroid tail strap

.ends ldo_ea
