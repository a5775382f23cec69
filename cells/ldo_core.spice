* ==============================================================================
* ldo_core.spice  ·  drawn core: error amplifier and compensation
* ==============================================================================

.subckt ldo_core vdd vss vref fb vout gate ntail nbias ncas pbias pcas

* error amplifier, stages 1 and 2
xea       vdd vss vref fb gate ntail nbias ncas             ldo_ea

* dual frequency compensation, branches A and B
xcomp     vdd vss vout gate nbias ncas pbias pcas           ldo_comp

.ends ldo_core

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


.ends ldo_ea

.subckt ldo_comp vdd vss vout gate nbias ncas pbias pcas

* branch A bias source
xpa_src   a_src   pbias   vdd     vdd  sg13_hv_pmos  w=4u     l=2u     ng=1  $ PU unit, I_BC = 2 uA
xpa_cas   da      pcas    a_src   vdd  sg13_hv_pmos  w=4u     l=2u     ng=1  $ PU cascode

* branch A differentiator
xmd       da      da      vss     vss  sg13_hv_nmos  w=36u    l=1.5u   ng=4  $ bias diode, matched to M7, 1/gm near 22 kOhm
xrca      da      ga      vss          rppd          w=1u     l=130u         $ RC, 33 kOhm, zero near 2.4 MHz with 1/gm and Cgs
xcca      ga      vout                 cap_cmim      w=25.8u  l=25.8u        $ CC = 1 pF, bottom plate on low-impedance vout
xm7       ma      ga      vss     vss  sg13_hv_nmos  w=36u    l=1.5u   ng=4  $ M7, weak inversion, gm near 47 uS at 2 uA
* M7's drain sits about 0.45 V above the diode's; the 1.5 um length keeps the current error near 2 %.

* branch A mirror, gain 4
* At 1.5 um length this mirror's pole near 17 MHz cost up to 20 degrees of margin at slow_cold.
xma_in    ma      ma      vdd     vdd  sg13_hv_pmos  w=6u     l=0.75u  ng=1  $ mirror diode, small so its pole sits far above the crossover
xma_o1    gate    ma      vdd     vdd  sg13_hv_pmos  w=6u     l=0.75u  ng=1  $ output unit, VSD,sat 0.12 to 0.16 V
xma_o2    gate    ma      vdd     vdd  sg13_hv_pmos  w=6u     l=0.75u  ng=1  $ output unit
xma_o3    gate    ma      vdd     vdd  sg13_hv_pmos  w=6u     l=0.75u  ng=1  $ output unit
xma_o4    gate    ma      vdd     vdd  sg13_hv_pmos  w=6u     l=0.75u  ng=1  $ output unit
* The outputs are not cascoded, because the pass gate sits only 0.33 V below vdd at fast_hot and no load.

* branch B bias sink
xnb_src   b_src   nbias   vss     vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ NU unit, I_BC = 2 uA
xnb_cas   db      ncas    b_src   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ NU cascode

* branch B differentiator
xmdp      db      db      vdd     vdd  sg13_hv_pmos  w=32u    l=0.6u   ng=4  $ bias diode, matched to M9
xrcb      db      gb      vss          rppd          w=1u     l=130u         $ RC, same as branch A
xccb      gb      vout                 cap_cmim      w=25.8u  l=25.8u        $ CC = 1 pF, bottom plate on low-impedance vout
xm9       mb      gb      vdd     vdd  sg13_hv_pmos  w=32u    l=0.6u   ng=4  $ M9, short for gm near 40 uS with little Cgs

* branch B mirror, gain 4
xmb_cas   mb      ncas    mb_src  vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ input cascode, copies the output drain level
xmb_in    mb_src  mb      vss     vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ NU size so the shared ncas fits
xmb_o1    b_out   mb      vss     vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output unit
xmb_o2    b_out   mb      vss     vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output unit
xmb_o3    b_out   mb      vss     vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output unit
xmb_o4    b_out   mb      vss     vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output unit
xmb_c1    gate    ncas    b_out   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output cascode, keeps RG high
xmb_c2    gate    ncas    b_out   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output cascode
xmb_c3    gate    ncas    b_out   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output cascode
xmb_c4    gate    ncas    b_out   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output cascode


.ends ldo_comp
