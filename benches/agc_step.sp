DROQ AGC step bench
* ============================================================================
* agc_step.sp : iref steps of +5 % and back in a settled run
* ============================================================================

.include spice/droq.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}

* Step time, moved by the phase rows across most of a period
.param step_at=10u

* 10 uA reference with its 10 Mohm, stepped to 10.5 uA for 6 us
Iref       0        iref     pwl(0 10u {step_at} 10u {step_at+5n} 10.5u {step_at+6u} 10.5u {step_at+6.005u} 10u)
Rref       iref     0        10Meg

* the same steps as a voltage, for the measurement only
Vstep      iref_step 0       pwl(0 1 {step_at} 1 {step_at+5n} 1.05 {step_at+6u} 1.05 {step_at+6.005u} 1)

Ven        en_src   0        pulse(0 {vdd} 0.2u 5n 5n 100u 200u)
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
save v(en) v(iref_step) i(Vmeter_i) i(Vmeter_q)
tran 2n 22u 0 2n
wrdata agc_step.txt v(en) v(iref_step) i(Vmeter_i) i(Vmeter_q)
.endc

.end
