DROQ amplitude loop gain bench
* ============================================================================
* agc_loop.sp : amplitude loop gain by voltage injection at err
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}

Iref       0        iref     10u
Rref       iref     0        10Meg

Ven        en_src   0        pulse(0 {vdd} 0.2u 5n 5n 100u 200u)
Ren        en_src   en       1k
Vboost     boost_src 0       0
Rboost     boost_src boost_dis 1k

* ----------------------------------------------------------------------------
* Blocks, wired as in droq.spice with err opened
* ----------------------------------------------------------------------------

xbias  vdd 0 en boost_dis iref ibf ibb iref2 ibd iba ibs vr pd ready kick iout_i iout_q  droq_bias
xcore  vdd 0 iout_i iout_q zd_i zd_q vr ibf ibc pd ready kick                            droq_core
xdet   vdd 0 zd_i zd_q iref2 ibb ibd errd ibc vr pd joined                               droq_detector
xagc   vdd 0 erra ibc iba ibs vr ready joined pd                                         droq_agc

* The AGC input is a gate and the detector drives err through 15 kohm, so a
* series source at err injects without loading the loop. Five tones of 1 mV
* start at 10 us, once the amplitude has settled, and fit whole periods in
* the 32 us window that follows.
Vtone1     errd     inj1     sin(0 1m 62.5k 10u)
Vtone2     inj1     inj2     sin(0 1m 125k 10u)
Vtone3     inj2     inj3     sin(0 1m 250k 10u)
Vtone4     inj3     inj4     sin(0 1m 500k 10u)
Vtone5     inj4     erra     sin(0 1m 1000k 10u)

* ----------------------------------------------------------------------------
* Electrode and tissue loads
* ----------------------------------------------------------------------------

Rtissue_i  iout_i   electrode_i 2k
Celect_i   electrode_i 0     10n
Cdemod_i   iout_i   0        2p
Rtissue_q  iout_q   electrode_q 2k
Celect_q   electrode_q 0     10n
Cdemod_q   iout_q   0        2p

.control
set num_threads=1
save errd erra
tran 2n 42u 0 2n
wrdata agc_loop.txt errd erra
.endc

.end
