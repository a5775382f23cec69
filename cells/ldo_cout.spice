* ==============================================================================
* ldo_cout.spice  ·  100 pF output capacitor, cap_cmim units
* ==============================================================================

.subckt ldo_cout vout vss

* twenty 5 pF units
xc01  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc02  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc03  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc04  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc05  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc06  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc07  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc08  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc09  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc10  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc11  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc12  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc13  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc14  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc15  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc16  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc17  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc18  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc19  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit
xc20  vout  vss  cap_cmim  w=57.7u  l=57.7u  $ 5 pF unit

.ends ldo_cout
