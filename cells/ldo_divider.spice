* ==============================================================================
* ldo_divider.spice  ·  feedback divider, eight matched rhigh units
* ==============================================================================

.subckt ldo_divider vout fb vss

* top unit
xr1  vout fb   vss  rhigh  w=2u  l=44u  $ 32 kOhm unit, 4.7 uA at 1.2 V, wide and long for matching

* bottom seven units, beta = 7/8
xr2  fb   b2   vss  rhigh  w=2u  l=44u  $ same unit as the top
xr3  b2   b3   vss  rhigh  w=2u  l=44u  $ same unit as the top
xr4  b3   b4   vss  rhigh  w=2u  l=44u  $ same unit as the top
xr5  b4   b5   vss  rhigh  w=2u  l=44u  $ same unit as the top
xr6  b5   b6   vss  rhigh  w=2u  l=44u  $ same unit as the top
xr7  b6   b7   vss  rhigh  w=2u  l=44u  $ same unit as the top
xr8  b7   vss  vss  rhigh  w=2u  l=44u  $ same unit as the top

* wire load
xwfb fb   vss  cparasitic  c=20f        $ fb strap to ldo_ea, about 100 um

.ends ldo_divider
