DROQ electrode charge bench
* ============================================================================
* electrode_charge.sp : electrode voltage after the first power-up
* ============================================================================

.include spice/droq.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

* supply ramps from 0 in 10 us, en stays low
Vdd        vdd      0        pwl(0 0 10u {vdd})

Iref       0        iref     10u
Rref       iref     0        10Meg

Ven        en_src   0        0
Ren        en_src   en       1k
Vboost     boost_src 0       0
Rboost     boost_src boost_dis 1k

Xdroq      vdd      0        en       boost_dis iref     iout_i   iout_q   droq

* ----------------------------------------------------------------------------
* Electrode and tissue loads, uncharged
* ----------------------------------------------------------------------------

Rtissue_i  iout_i   electrode_i 2k
Celect_i   electrode_i 0     10n
Cdemod_i   iout_i   0        2p
Rtissue_q  iout_q   electrode_q 2k
Celect_q   electrode_q 0     10n
Cdemod_q   iout_q   0        2p

* Only the divider, the output resistors and the electrodes move in
* power-down. The divider charges both electrodes through its own 1 Mohm
* source, so the run lasts 150 ms with steps of up to 10 us.
.control
set num_threads=1
save v(electrode_i) v(xdroq.vr)
tran 10u 150m 0 10u uic
meas tran vr_pd_v find v(xdroq.vr) at=150m
meas tran electrode_end_v find v(electrode_i) at=150m
meas tran t_300mv_s when v(electrode_i)=0.3 rise=1
meas tran t_600mv_s when v(electrode_i)=0.6 rise=1
meas tran t_900mv_s when v(electrode_i)=0.9 rise=1
meas tran t_1100mv_s when v(electrode_i)=1.1 rise=1
let t_300mv_ms = 1000 * t_300mv_s
let t_600mv_ms = 1000 * t_600mv_s
let t_900mv_ms = 1000 * t_900mv_s
let t_1100mv_ms = 1000 * t_1100mv_s
echo "t_300mv_ms = $&t_300mv_ms"
echo "t_600mv_ms = $&t_600mv_ms"
echo "t_900mv_ms = $&t_900mv_ms"
echo "t_1100mv_ms = $&t_1100mv_ms"
.endc

.end
