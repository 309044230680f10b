DROQ power-up bench
* ============================================================================
* powerup.sp : supply ramp from 0 V with en already high
* ============================================================================

.include spice/droq.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

* 0 to vdd in 10 us, starting at 0.2 us
Vdd        vdd      0        pwl(0 0 0.2u 0 10.2u {vdd})

* 10 uA reference with its 10 Mohm, returned to the bench ground
Iref       0        iref     10u
Rref       iref     0        10Meg

* en tied to the supply through 1 kohm
Ren        vdd      en       1k
Vboost     boost_src 0       0
Rboost     boost_src boost_dis 1k

Xdroq      vdd      0        en       boost_dis iref     iout_i   iout_q   droq

* ----------------------------------------------------------------------------
* Electrode and tissue loads
* ----------------------------------------------------------------------------

* The electrode capacitors start at the level held in power-down at full
* supply, as in the other benches. A first power-up with them at 0 V takes
* the 2 ms output time constant and is a separate case.
Vmeter_i   iout_i   load_i   0
Rtissue_i  load_i   electrode_i 2k
Celect_i   electrode_i 0     10n
Cdemod_i   iout_i   0        2p
Vmeter_q   iout_q   load_q   0
Rtissue_q  load_q   electrode_q 2k
Celect_q   electrode_q 0     10n
Cdemod_q   iout_q   0        2p
.ic v(electrode_i)={vdd*2/3} v(electrode_q)={vdd*2/3}

.control
set num_threads=1
save v(vdd) i(Vmeter_i) i(Vmeter_q) v(xdroq.pd) v(xdroq.ready)
tran 2n 30.4u 0 2n
wrdata powerup.txt v(vdd) i(Vmeter_i) i(Vmeter_q)
* supply level at which run rises, against the 1.62 V floor
meas tran t_run when v(xdroq.pd)=0.5 fall=1
meas tran run_vdd_v find v(vdd) at=t_run
meas tran t_ready when v(xdroq.ready)=0.9 rise=1
let ready_after_run_us = 1e6 * (t_ready - t_run)
echo "ready_after_run_us = $&ready_after_run_us"
.endc

.end
