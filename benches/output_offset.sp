DROQ output offset bench
* ============================================================================
* output_offset.sp : output DC shift against the output headroom
* ============================================================================

* ----------------------------------------------------------------------------
* Bias as droq_bias and droq_agc deliver it
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}
.csparam vddval={vdd}
Vvr        vr_src   0        1.2
Rvr        vr_src   vr       10k
Cvr        vr       0        20p
Iif        vdd      ibf      10u
Iic        vdd      ibc      1.2u

* Clamps released, so each z node settles where its CDTA's input currents
* balance, as the two-integrator loop holds it in operation. The outputs then
* carry only the mismatch of the output copies against the z copy.
Vpd        pd_src   0        0
Rpd        pd_src   pd       1k
Vready     ready_src 0       {vdd}
Rready     ready_src ready   1k
Vkick      kick_src 0        0
Rkick      kick_src kick     1k

Xcore      vdd      0        iout_i   iout_q   zd_i     zd_q     vr       ibf      ibc      pd       ready    kick     droq_core

* detector inputs held near vr, as the detector's followers hold them
Vzd_i      zd_i     0        1.2
Vzd_q      zd_q     0        1.2

* ----------------------------------------------------------------------------
* Output DC path
* ----------------------------------------------------------------------------

* The output DC resistor of droq_bias (XDI, XDQ), drawn again here so that
* its value at the corner is read off the kit's model.
Vrdc       rdc_top  0        1
Vmeter_rdc rdc_top  rdc_in   0
XRDC       rdc_in   0        0        sky130_fd_pr__res_high_po W=0.35 L=50

* outputs forced to one swept voltage through their own meters
Vout       out      0        1.2
Vmeter_i   out      iout_i   0
Vmeter_q   out      iout_q   0

.control
set num_threads=1

* Sweep the output and find where its current has moved 1 uA (5 % of the
* 20 uA peak) from its value at vr, which is where a copy leaves saturation.
dc Vout 0.3 $&vddval 5m
let out_i = -i(Vmeter_i)
let out_q = -i(Vmeter_q)
meas dc offset_i find out_i at=1.2
meas dc offset_q find out_q at=1.2
meas dc rdc_current find i(Vmeter_rdc) at=1.2
meas dc vr_level find v(vr) at=1.2
let delta_i = abs(out_i - offset_i)
let delta_q = abs(out_q - offset_q)
meas dc low_i  when delta_i=1u fall=1
meas dc low_q  when delta_q=1u fall=1
meas dc high_i when delta_i=1u rise=last
meas dc high_q when delta_q=1u rise=last

* The DC level settles at vr plus the offset current through the resistor.
* 20 uA peak into 2 kohm adds 40 mV of swing on each side.
let rdc = 1 / rdc_current
let swing = 0.04
let dc_i = vr_level + offset_i * rdc
let dc_q = vr_level + offset_q * rdc
let room_i = min(high_i - dc_i - swing, dc_i - swing - low_i)
let room_q = min(high_q - dc_q - swing, dc_q - swing - low_q)
let headroom_mv = 1000 * min(room_i, room_q)

let offset_i_ua = 1e6 * offset_i
let offset_q_ua = 1e6 * offset_q
let dc_shift_i_mv = 1000 * offset_i * rdc
let dc_shift_q_mv = 1000 * offset_q * rdc
let rdc_kohm = rdc / 1000
let low_limit_v = max(low_i, low_q)
let high_limit_v = min(high_i, high_q)
echo "offset_i_ua = $&offset_i_ua"
echo "offset_q_ua = $&offset_q_ua"
echo "rdc_kohm = $&rdc_kohm"
echo "dc_shift_i_mv = $&dc_shift_i_mv"
echo "dc_shift_q_mv = $&dc_shift_q_mv"
echo "low_limit_v = $&low_limit_v"
echo "high_limit_v = $&high_limit_v"
echo "headroom_mv = $&headroom_mv"
.endc

.end
