* ==============================================================================
* ldo_comp.spice  ·  dual frequency compensation, branches A and B
* ==============================================================================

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

* wire loads
xwirega   ga      vss                  cparasitic    c=5f                     $ CC plate to M7 gate
xwiregb   gb      vss                  cparasitic    c=5f                     $ CC plate to M9 gate
xwirema   ma      vss                  cparasitic    c=10f                    $ gate line of the five branch A PMOS
xwiremb   mb      vss                  cparasitic    c=10f                    $ gate line of the five branch B NMOS

.ends ldo_comp
