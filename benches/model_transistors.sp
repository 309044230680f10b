DROQ frequency of the transistors for the model comparison
* ============================================================================
* model_transistors.sp : whole circuit from its enable edge, short run
* ============================================================================

* Filled in by droq.model with the corner's files. The wakeup bench with
* its loads, stopped once the frequency has settled: over 3 us windows of
* a 20 us run at typical it moved 0.04 % between 4.2 us and 12.2 us.

.include @HEADER@
.include @NETLIST@
.include @TOP@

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
* Device under test
* ----------------------------------------------------------------------------

* Seven ports as the top level stands. When it gains code2, code1 and code0
* at the end of its ports, this line takes code2 at vdd and code1 and code0
* at 0, the default code 4.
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
tran @STEP@ @T_STOP@ 0 @STEP@
wrdata @OUTPUT@ v(en) i(Vmeter_i) i(Vmeter_q)
echo "transistors_done = 1"
.endc

.end
