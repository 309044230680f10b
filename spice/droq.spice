* ============================================================================
* droq.spice : DROQ top level, block instances only
* ============================================================================

.subckt droq vdd vss en boost_dis iref iout_i iout_q

xbias  vdd vss en boost_dis iref ibf ibb iref2 ibd iba ibs vr pd ready kick iout_i iout_q  droq_bias
xcore  vdd vss iout_i iout_q zd_i zd_q vr ibf ibc pd ready kick                            droq_core
xdet   vdd vss zd_i zd_q iref2 ibb ibd err ibc vr pd joined                                droq_detector
xagc   vdd vss err ibc iba ibs vr ready joined pd                                          droq_agc

.ends droq
