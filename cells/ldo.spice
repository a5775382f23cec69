* ==============================================================================
* ldo.spice  ·  regulator top level, hierarchical
* ==============================================================================

.subckt ldo vdd vss vout vref ibias en

* bias and enable
xbias     vdd vss ibias en enb ntail nbias ncas pbias pcas  ldo_bias

* error amplifier, stages 1 and 2
xea       vdd vss vref fb gate ntail nbias ncas             ldo_ea

* dual frequency compensation, branches A and B
xcomp     vdd vss vout gate nbias ncas pbias pcas           ldo_comp

* pass device, bleeder and enable pull-up
xpass     vdd vss gate vout en nbias                        ldo_pass

* feedback and load capacitor
xdivider  vout fb vss                                       ldo_divider
xcout     vout vss                                          ldo_cout

.ends ldo
