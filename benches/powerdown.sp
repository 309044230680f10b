DROQ power-down bench
* ============================================================================
* powerdown.sp : supply current with en held low
* ============================================================================

.include spice/droq.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}

* 10 uA reference with its 10 Mohm, returned to the bench ground
Iref       0        iref     10u
Rref       iref     0        10Meg

Ven        en_src   0        0
Ren        en_src   en       1k
Vboost     boost_src 0       0
Rboost     boost_src boost_dis 1k

Xdroq      vdd      0        en       boost_dis iref     iout_i   iout_q   droq

* ----------------------------------------------------------------------------
* Electrode and tissue loads
* ----------------------------------------------------------------------------

Rtissue_i  iout_i   electrode_i 2k
Celect_i   electrode_i 0     10n
Cdemod_i   iout_i   0        2p
Rtissue_q  iout_q   electrode_q 2k
Celect_q   electrode_q 0     10n
Cdemod_q   iout_q   0        2p

* Take the current from a transient, because a failed operating point
* would pass silently into a transient one with its nodes still moving.
.control
set num_threads=1
save i(Vdd) v(iref) v(xdroq.vr) v(iout_i)
tran 10n 20u
meas tran idd_avg avg i(Vdd) from=15u to=20u
meas tran iref_pin_v avg v(iref) from=15u to=20u
meas tran vr_pd_v avg v(xdroq.vr) from=15u to=20u
meas tran iout_pd_v avg v(iout_i) from=15u to=20u
let idd_ua = -1e6 * idd_avg
echo "idd_ua = $&idd_ua"
.endc

.end
