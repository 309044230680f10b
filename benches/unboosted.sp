DROQ unboosted wake-up bench
* ============================================================================
* unboosted.sp : wake-up with boost_dis high, 40 us
* ============================================================================

.include spice/droq.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}

* 10 uA reference with its 10 Mohm, returned to the bench ground
Iref       0        iref     10u
Rref       iref     0        10Meg

Ven        en_src   0        pulse(0 {vdd} 0.2u 5n 5n 100u 200u)
Ren        en_src   en       1k
Vboost     boost_src 0       {vdd}
Rboost     boost_src boost_dis 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xdroq      vdd      0        en       boost_dis iref     iout_i   iout_q   droq

* ----------------------------------------------------------------------------
* Electrode and tissue loads
* ----------------------------------------------------------------------------

* the operating point puts each electrode capacitor at the level held
* during power-down, as after a long sleep between bursts
Vmeter_i   iout_i   load_i   0
Rtissue_i  load_i   electrode_i 2k
Celect_i   electrode_i 0     10n
Cdemod_i   iout_i   0        2p
Vmeter_q   iout_q   load_q   0
Rtissue_q  load_q   electrode_q 2k
Celect_q   electrode_q 0     10n
Cdemod_q   iout_q   0        2p

.control
set num_threads=1
save v(en) i(Vmeter_i) i(Vmeter_q) i(Vdd) v(xdroq.vr) v(xdroq.ibc) v(xdroq.xagc.ctl)
tran 2n 40.2u 0 2n
wrdata wakeup.txt v(en) i(Vmeter_i) i(Vmeter_q) i(Vdd)
meas tran vr_v avg v(xdroq.vr) from=32.2u to=40.2u
meas tran ibc_line_v avg v(xdroq.ibc) from=32.2u to=40.2u
* AGC control node, against its preset and its floor
meas tran agc_ctl_v avg v(xdroq.xagc.ctl) from=32.2u to=40.2u
.endc

.end
