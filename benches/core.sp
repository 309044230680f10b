DROQ oscillator core bench
* ============================================================================
* core.sp : droq_core alone on bench bias, settled quadrature
* ============================================================================

.include spice/droq_core.spice

* ----------------------------------------------------------------------------
* Supply, bias currents and vr
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}

* I_F as droq_bias delivers it. I_C is held a third above the AGC balance, so
* the oscillation grows from the kick and limits on the condition pair.
Iif        vdd      ibf      10u
Iic        vdd      ibc      1.6u

* vr through the output resistance of the replica in droq_bias
Vvr        vr_src   0        1.2
Rvr        vr_src   vr       14k

* ----------------------------------------------------------------------------
* Controls, 5 ns edges through 1 kohm
* ----------------------------------------------------------------------------

Vpd        pd_src   0        pulse({vdd} 0 0.2u 5n 5n 100u 200u)
Rpd        pd_src   pd       1k
Vready     ready_src 0       pulse(0 {vdd} 0.6u 5n 5n 100u 200u)
Rready     ready_src ready   1k
Vkick      kick_src 0        pulse(0 {vdd} 0.6u 5n 5n 100u 200u)
Rkick      kick_src kick     1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xcore      vdd      0        iout_i   iout_q   zd_i     zd_q     vr       ibf      ibc      pd       ready    kick     droq_core

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* electrode and tissue, the demodulator input and the output DC resistor to vr
Vmeter_i   iout_i   load_i   0
Rtissue_i  load_i   electrode_i 2k
Celect_i   electrode_i 0     10n
Cdemod_i   iout_i   0        2p
Rdc_i      iout_i   vr       220k
Vmeter_q   iout_q   load_q   0
Rtissue_q  load_q   electrode_q 2k
Celect_q   electrode_q 0     10n
Cdemod_q   iout_q   0        2p
Rdc_q      iout_q   vr       220k

* Detector copies into the followers' input, held at the vr level by a
* source of its own. Returned to vr, their 20 uA moved vr by half a volt.
Vdet       det_src  0        1.2
Rdet_i     zd_i     det_src  5k
Rdet_q     zd_q     det_src  5k

.control
set num_threads=1
save v(ready) i(Vmeter_i) i(Vmeter_q)
tran 2n 20.2u 0 2n
wrdata core.txt v(ready) i(Vmeter_i) i(Vmeter_q)
.endc

.end
