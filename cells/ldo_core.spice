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
XM1      n2     vref   tail   vss   sg13_hv_nmos  w=20u   l=2u     ng=2   $ 2 uA, weak inversion for gm, 40 um^2 for offset
XM2      n1     fb     tail   vss   sg13_hv_nmos  w=20u   l=2u     ng=2   $ matched to XM1

* stage 1 load
* The load resistors meet at the PMOS gates, so n1 and n2 swing in opposite senses
* and carry no current at balance. The capacitor across the midpoints raises
* the gain 2.2 times below 1.45 MHz for load ramps and leaves it at 45 kOhm near
* 10 MHz, where the gain margin is set. A larger or slower lag lowers the offset
* but leaves a slow tail that rings after the load release and overshoots at
* start-up.
XM4a     n2     cm     vdd    vdd   sg13_hv_pmos  w=4u    l=0.5u   ng=1   $ 2 uA, unit of XM3 and XM5
XM4b     n1     cm     vdd    vdd   sg13_hv_pmos  w=4u    l=0.5u   ng=1   $ matched to XM4a
XRn1     n1     x1     vss          rppd          w=0.5u  l=88.2u  b=0    $ 45 kOhm, sets the loop gain near the gain margin
XRn2     n2     x2     vss          rppd          w=0.5u  l=88.2u  b=0    $ matched to XRn1
XRx1     x1     cm     vss          rppd          w=0.5u  l=107.8u b=0    $ 55 kOhm, bypassed above the lag zero
XRx2     x2     cm     vss          rppd          w=0.5u  l=107.8u b=0    $ matched to XRx1
XClag    x1     x2                  cap_cmim      w=25.8u  l=25.8u         $ 1 pF, lag pole 1.45 MHz and zero 3.2 MHz

* stage 2 pull-up
XM3      gate   n1     vdd    vdd   sg13_hv_pmos  w=16u   l=0.5u   ng=4   $ 8 uA, 4x XM4b, 25 fF at n1

* stage 2 pull-down
* XM5 turns on as n2 falls, so the sink grows with the error as XM3 does and
* idles at the same 8 uA. The gate drive is class AB in both directions.
XM5      sd     n2     vdd    vdd   sg13_hv_pmos  w=4u    l=0.5u   ng=1   $ 2 uA, matched to XM4a
XMdc     sd     ncas   sdd    vss   sg13_hv_nmos  w=4u    l=0.5u   ng=1   $ input cascode, copies the output drain level
XMsn     sdd    sd     vss    vss   sg13_hv_nmos  w=4u    l=0.5u   ng=1   $ mirror diode, short so its pole sits near 60 MHz
XMo1     sc     sd     vss    vss   sg13_hv_nmos  w=4u    l=0.5u   ng=1   $ output unit, gain 4
XMo2     sc     sd     vss    vss   sg13_hv_nmos  w=4u    l=0.5u   ng=1   $ output unit
XMo3     sc     sd     vss    vss   sg13_hv_nmos  w=4u    l=0.5u   ng=1   $ output unit
XMo4     sc     sd     vss    vss   sg13_hv_nmos  w=4u    l=0.5u   ng=1   $ output unit
XMc      gate   ncas   sc     vss   sg13_hv_nmos  w=16u   l=0.5u   ng=2   $ output cascode, wide so a 10x current keeps the units saturated


.ends ldo_ea

.subckt ldo_comp vdd vss vout gate nbias ncas pbias pcas

* branch A bias source
xpa_src   a_src   pbias   vdd     vdd  sg13_hv_pmos  w=8u     l=2u     ng=1  $ PU unit, I_BC = 2 uA
xpa_cas   da      pcas    a_src   vdd  sg13_hv_pmos  w=24u    l=1u     ng=1  $ PU cascode

* branch A differentiator
xmd       da      da      vss     vss  sg13_hv_nmos  w=36u    l=1.5u   ng=4  $ bias diode, matched to M7, 1/gm near 22 kOhm
xrca      da      ga      vss          rppd          w=1u     l=650u         $ RC, 165 kOhm, first zero near 0.85 MHz for phase at no load
xcca      ga      vout                 cap_cmim      w=25.8u  l=25.8u        $ CC = 1 pF, bottom plate on low-impedance vout
xm7       ma      ga      vss     vss  sg13_hv_nmos  w=36u    l=1.5u   ng=4  $ M7, weak inversion, gm near 47 uS at 2 uA
* M7's drain sits about 0.45 V above the diode's; the 1.5 um length keeps the current error near 2 %.

* branch A mirror, gain 5
* At 1.5 um length this mirror's pole near 17 MHz cost up to 20 degrees of margin at slow_cold.
* The 0.5 um devices put it near 90 MHz. A fifth unit in each branch gives the gate
* 25 % more current on a load ramp for the same error; the gain margin moved by 0.15 dB.
xma_in    ma      ma      vdd     vdd  sg13_hv_pmos  w=4u     l=0.5u   ng=1  $ mirror diode, small so its pole sits far above the crossover
xma_o1    gate    ma      vdd     vdd  sg13_hv_pmos  w=4u     l=0.5u   ng=1  $ output unit, VSD,sat 0.12 to 0.16 V
xma_o2    gate    ma      vdd     vdd  sg13_hv_pmos  w=4u     l=0.5u   ng=1  $ output unit
xma_o3    gate    ma      vdd     vdd  sg13_hv_pmos  w=4u     l=0.5u   ng=1  $ output unit
xma_o4    gate    ma      vdd     vdd  sg13_hv_pmos  w=4u     l=0.5u   ng=1  $ output unit
xma_o5    gate    ma      vdd     vdd  sg13_hv_pmos  w=4u     l=0.5u   ng=1  $ output unit
* The outputs are not cascoded, because the pass gate sits only 0.33 V below vdd at fast_hot and no load.

* branch B bias sink
xnb_src   b_src   nbias   vss     vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ NU unit, I_BC = 2 uA
xnb_cas   db      ncas    b_src   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ NU cascode

* branch B differentiator
xmdp      db      db      vdd     vdd  sg13_hv_pmos  w=32u    l=0.6u   ng=4  $ bias diode, matched to M9
xrcb      db      gb      vss          rppd          w=1u     l=65u          $ RC, 17 kOhm, second zero near 4 MHz damps the gate resonance
xccb      gb      vout                 cap_cmim      w=25.8u  l=25.8u        $ CC = 1 pF, bottom plate on low-impedance vout
xm9       mb      gb      vdd     vdd  sg13_hv_pmos  w=32u    l=0.6u   ng=4  $ M9, short for gm near 40 uS with little Cgs

* branch B mirror, gain 5, matched to branch A so their idle currents cancel at the gate
xmb_cas   mb      ncas    mb_src  vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ input cascode, copies the output drain level
xmb_in    mb_src  mb      vss     vss  sg13_hv_nmos  w=4u     l=0.5u   ng=1  $ short, 2/2 um units put this pole near 20 MHz
xmb_o1    b_out   mb      vss     vss  sg13_hv_nmos  w=4u     l=0.5u   ng=1  $ output unit
xmb_o2    b_out   mb      vss     vss  sg13_hv_nmos  w=4u     l=0.5u   ng=1  $ output unit
xmb_o3    b_out   mb      vss     vss  sg13_hv_nmos  w=4u     l=0.5u   ng=1  $ output unit
xmb_o4    b_out   mb      vss     vss  sg13_hv_nmos  w=4u     l=0.5u   ng=1  $ output unit
xmb_o5    b_out   mb      vss     vss  sg13_hv_nmos  w=4u     l=0.5u   ng=1  $ output unit
xmb_c1    gate    ncas    b_out   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output cascode, keeps RG high
xmb_c2    gate    ncas    b_out   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output cascode
xmb_c3    gate    ncas    b_out   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output cascode
xmb_c4    gate    ncas    b_out   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output cascode
xmb_c5    gate    ncas    b_out   vss  sg13_hv_nmos  w=4u     l=2u     ng=1  $ output cascode


.ends ldo_comp
