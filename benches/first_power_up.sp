DROQ first power-up bench
* ============================================================================
* first_power_up.sp : wake-up with the electrodes uncharged
* ============================================================================

.include spice/droq.spice

* electrode capacitor voltage at the enable edge, 0 V at first power-up
.param electrode_v=0

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}

* 10 uA reference with its 10 Mohm, returned to the bench ground
Iref       0        iref     10u
Rref       iref     0        10Meg

Ven        en_src   0        pulse(0 {vdd} 0.2u 5n 5n 100u 200u)
Ren        en_src   en       1k
Vboost     boost_src 0       0
Rboost     boost_src boost_dis 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xdroq      vdd      0        en       boost_dis iref     iout_i   iout_q   droq

* ----------------------------------------------------------------------------
* Electrode and tissue loads
* ----------------------------------------------------------------------------

* The operating point is taken with each electrode capacitor forced to
* electrode_v, as it stands some time after the first power-up.
Vmeter_i   iout_i   load_i   0
Rtissue_i  load_i   electrode_i 2k
Celect_i   electrode_i 0     10n
Cdemod_i   iout_i   0        2p
Vmeter_q   iout_q   load_q   0
Rtissue_q  load_q   electrode_q 2k
Celect_q   electrode_q 0     10n
Cdemod_q   iout_q   0        2p
.ic v(electrode_i)={electrode_v} v(electrode_q)={electrode_v}

.control
set num_threads=1
save v(en) i(Vmeter_i) i(Vmeter_q) i(Vdd) v(iout_i) v(iout_q)
tran 2n 20.2u 0 2n
wrdata wakeup.txt v(en) i(Vmeter_i) i(Vmeter_q) i(Vdd)
meas tran iout_i_v avg v(iout_i) from=12.2u to=20.2u
meas tran iout_q_v avg v(iout_q) from=12.2u to=20.2u
.endc

.end
