DROQ frequency DAC sweep bench
* ============================================================================
* dac_sweep.sp : code stepped from 0 to 7 in one run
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
Vboost     boost_src 0       0
Rboost     boost_src boost_dis 1k

* Code 0 from the enable edge until 5.5 us, then one code up every 2.5 us
* to code 7 at 20.5 us, each edge 5 ns.
Vcode0     code0_src 0       pwl(0 0 5.5u 0 5.505u {vdd} 8u {vdd} 8.005u 0 10.5u 0 10.505u {vdd}
+                                13u {vdd} 13.005u 0 15.5u 0 15.505u {vdd} 18u {vdd} 18.005u 0
+                                20.5u 0 20.505u {vdd})
Rcode0     code0_src code0   1k
Vcode1     code1_src 0       pwl(0 0 8u 0 8.005u {vdd} 13u {vdd} 13.005u 0 18u 0 18.005u {vdd})
Rcode1     code1_src code1   1k
Vcode2     code2_src 0       pwl(0 0 13u 0 13.005u {vdd})
Rcode2     code2_src code2   1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xdroq      vdd      0        en       boost_dis iref     iout_i   iout_q   code2    code1    code0    droq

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
save v(en) v(code2) v(code1) v(code0) i(Vmeter_i) i(Vmeter_q) i(Vdd)
tran 2n 23u 0 2n
wrdata dac_sweep.txt v(en) v(code2) v(code1) v(code0) i(Vmeter_i) i(Vmeter_q) i(Vdd)
.endc

.end
