DROQ second wake-up bench
* ============================================================================
* rewake.sp : second enable 1 us after a 12 us burst
* ============================================================================

.include spice/droq.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}

* 10 uA reference with its 10 Mohm, returned to the bench ground
Iref       0        iref     10u
Rref       iref     0        10Meg

* burst from 0.2 us to 12.2 us, off for 1 us, second burst from 13.2 us
Ven        en_src   0        pwl(0 0 0.2u 0 0.205u {vdd} 12.2u {vdd} 12.205u 0 13.2u 0 13.205u {vdd})
Ren        en_src   en       1k
Vboost     boost_src 0       0
Rboost     boost_src boost_dis 1k

Xdroq      vdd      0        en       boost_dis iref     iout_i   iout_q   droq

* ----------------------------------------------------------------------------
* Electrode and tissue loads
* ----------------------------------------------------------------------------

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
save v(en) i(Vmeter_i) i(Vmeter_q)
tran 2n 27.2u 0 2n
wrdata rewake.txt v(en) i(Vmeter_i) i(Vmeter_q)
.endc

.end
