DROQ Verilog-A model runs
* ============================================================================
* model_run.sp : the model in the wakeup bench's loads
* ============================================================================

* Fields between at signs are filled in by droq.model with the compiled
* model, the corner's parameters and the runs, each a transient written
* out with wrdata.

.param vdd=@VDD@

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}
Iref       0        iref     10u
Rref       iref     0        10Meg
Ven        en_src   0        pulse(0 {vdd} 0.2u 5n 5n 1 2)
Ren        en_src   en       1k
Vboost     boost_src 0       0
Rboost     boost_src boost_dis 1k

* ----------------------------------------------------------------------------
* Model
* ----------------------------------------------------------------------------

Ndroq      vdd      0        en       boost_dis iref     iout_i   iout_q   droq_corner
.model droq_corner droq_model
@PARAMETERS@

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
pre_osdi @OSDI@
set num_threads=1
@RUNS@
.endc

.end
