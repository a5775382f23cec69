* ==============================================================================
* ldo.spice  ·  regulator top level, hierarchical
* ==============================================================================

.subckt ldo vdd vss vout vref ibias en

* bias and enable
xbias     vdd vss ibias en enb ntail nbias ncas pbias pcas       ldo_bias

* error amplifier and dual frequency compensation
xcore     vdd vss vref fb vout gate ntail nbias ncas pbias pcas  ldo_core

* pass device, bleeder and enable pull-up
xpass     vdd vss gate vout en nbias                             ldo_pass

* feedback and load capacitor
xdivider  vout fb vss                                            ldo_divider
xcout     vout vss                                               ldo_cout

.ends ldo
