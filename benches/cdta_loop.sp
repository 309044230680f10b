DROQ regulated input loop bench
* ============================================================================
* cdta_loop.sp : input loop return ratio and path phases
* ============================================================================

* The return ratio of each regulated input comes from Blackman's formula at
* its own input node: T = Z(loop killed) / Z(loop active) - 1. The loop is
* killed by a 1 F capacitor from the input device's gate to vdd, altered in
* from a negligible value, so the operating point is the same in both runs.
* The z nodes are held at AC ground, which opens the oscillator loop.

* ----------------------------------------------------------------------------
* Bias as droq_bias and droq_agc deliver it
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}
Vvr        vr       0        1.2
Iif        vdd      ibf      10u
Iic        vdd      ibc      1.2u
Vpd        pd       0        0
Vready     ready    0        {vdd}
Vkick      kick     0        {vdd}

Xcore      vdd      0        iout_i   iout_q   zd_i     zd_q     vr       ibf      ibc      pd       ready    kick     droq_core

* outputs into nodes held near vr, as the load and the detector hold them
Vout_i     iout_i   0        1.2
Vout_q     iout_q   0        1.2
Vzd_i      zd_i     0        1.2
Vzd_q      zd_q     0        1.2

* ----------------------------------------------------------------------------
* Injections, z grounds and loop kills
* ----------------------------------------------------------------------------

* CDTA1's p input is the net x2b, its n input the net x2
Iinject_p  0        xcore.x2b dc 0 ac 1
Iinject_n  0        xcore.x2  dc 0 ac 0
Vsense_z   zsense   0        0
Cground_z1 xcore.z1 zsense   1
Cground_z2 xcore.z2 0        1
Ckill_p    xcore.xcdta1.gp vdd 1e-21
Ckill_n    xcore.xcdta1.gn vdd 1e-21

.control
set num_threads=1

* p input, loop active then killed
ac dec 40 100k 2g
let zactive = v(xcore.x2b)
let hpath = -i(Vsense_z)
let hphase = 180 / pi * cph(hpath)
meas ac p_path_deg find hphase at=2meg
alter ckill_p 1
ac dec 40 100k 2g
let ret = v(xcore.x2b) / ac1.zactive - 1
let retmag = mag(ret)
let retphase = 180 / pi * cph(ret)
meas ac p_ugf_hz when retmag=1 fall=1
meas ac p_phase_deg find retphase when retmag=1 fall=1
let p_margin_deg = 180 + p_phase_deg
echo "p_margin_deg = $&p_margin_deg"
alter ckill_p 1e-21

* n input, loop active then killed
alter iinject_p acmag=0
alter iinject_n acmag=1
ac dec 40 100k 2g
let zactive = v(xcore.x2)
let hpath = i(Vsense_z)
let hphase = 180 / pi * cph(hpath)
meas ac n_path_deg find hphase at=2meg
alter ckill_n 1
ac dec 40 100k 2g
let ret = v(xcore.x2) / ac3.zactive - 1
let retmag = mag(ret)
let retphase = 180 / pi * cph(ret)
meas ac n_ugf_hz when retmag=1 fall=1
meas ac n_phase_deg find retphase when retmag=1 fall=1
let n_margin_deg = 180 + n_phase_deg
echo "n_margin_deg = $&n_margin_deg"

* both inputs, the worse one
let phase_margin_deg = min(ac2.p_margin_deg, n_margin_deg)
echo "phase_margin_deg = $&phase_margin_deg"
echo "p_path_deg = $&ac1.p_path_deg"
echo "n_path_deg = $&ac3.n_path_deg"
let path_difference_deg = ac1.p_path_deg - ac3.n_path_deg
echo "path_difference_deg = $&path_difference_deg"
.endc

.end
