* ==============================================================================
* ldo_pass.spice  ·  pass device, enable pull-up, light-load bleeder
* ==============================================================================

.subckt ldo_pass vdd vss gate vout en nbias

* pass device
* Its fingers have the replica's 0.8 um width, so the narrow-width effect tracks over the corners.
xmpass        vout      gate      vdd       vdd       sg13_hv_pmos  w=20000u  l=0.45u  ng=25000  $ 20 mm from the Eq. 26 bound at slow_cold

* wire loads
* Strap resistance, about 0.5 Ohm in all, is not modelled: the sign-off netlist check refuses the kit's Rparasitic.
xwiregate     gate      vss                           cparasitic    c=300f                       $ gate strap to stage 2 and the compensation

* enable pull-up
xmenable      gate      en        vdd       vdd       sg13_hv_pmos  w=10u     l=0.45u  ng=2      $ gate within 0.1 V of vdd 60 ns after en falls

* replica and limit
* The limit device stays in triode up to 1 mA of load and caps the replica current above it.
xmreplica     replica   gate      limit     limit     sg13_hv_pmos  w=12.8u   l=0.45u  ng=16     $ 1:1562, sixteen pass fingers for matching
xmlimit       limit     refdiode  vdd       vdd       sg13_hv_pmos  w=14u     l=2u     ng=7      $ 7 x reference diode, replica held to 1.9 to 2.1 uA at full load
xmrepdiode    replica   replica   vss       vss       sg13_hv_nmos  w=4u      l=2u     ng=2      $ two 2/2 um fingers, 8 um2 for matching
xmrepgain     sense     replica   vss       vss       sg13_hv_nmos  w=20u     l=2u     ng=10     $ gain 5 sets the bleeder slope near 0.17

* reference
xmrefsink     refdiode  nbias     vss       vss       sg13_hv_nmos  w=1u      l=4u     ng=1      $ one eighth of NU, 0.27 uA
xmrefdiode    refdiode  refdiode  vdd       vdd       sg13_hv_pmos  w=2u      l=2u     ng=1      $ reference diode, long for matching
xmrefsource   sense     refdiode  vdd       vdd       sg13_hv_pmos  w=16u     l=2u     ng=8      $ 8 x reference diode, 2.2 uA into the sense node

* bleeder
* The sense diode carries the reference less five replica currents, so the bleeder fades linearly and
* falls by at most 0.17 of each rise in pass current: gate, replica and bleeder form a second path to vout.
xmsensediode  sense     sense     vss       vss       sg13_hv_nmos  w=2u      l=1u     ng=2      $ two fingers, 2 um2 for matching, little gate area on the sense node
xmbleed       vout      sense     vss       vss       sg13_hv_nmos  w=100u    l=1u     ng=100    $ 50 x sense diode, 99 to 108 uA at zero load, off by 0.94 mA

.ends ldo_pass
