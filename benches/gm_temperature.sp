DROQ main transconductance over temperature
* ============================================================================
* gm_temperature.sp : loop gm of CDTA1 from -20 C to 85 C
* ============================================================================

.include spice/droq.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}

* 10 uA reference with its 10 Mohm, returned to the bench ground
Iref       0        iref     10u
Rref       iref     0        10Meg

Ven        en_src   0        {vdd}
Ren        en_src   en       1k
Vboost     boost_src 0       0
Rboost     boost_src boost_dis 1k

Xdroq      vdd      0        en       boost_dis iref     iout_i   iout_q   droq

* outputs into the electrode level
Vout_i     iout_i   0        1.2
Vout_q     iout_q   0        1.2

* ----------------------------------------------------------------------------
* z nodes held at vr
* ----------------------------------------------------------------------------

* z1 is moved by a small signal about vr and z2 is held at vr through an
* ammeter, so the z2 current is the loop gm times the z1 signal: CDTA1's
* main pair into CDTA2's current-differencing input and its Z stage.
Vstep      zstep    0        dc 0 ac 1
Ehold_1    xdroq.xcore.z1 zstep xdroq.vr 0 1
Ehold_2    zheld    0        xdroq.vr 0 1
Vmeter_z2  zheld    xdroq.xcore.z2 0

.control
set num_threads=1

* small-signal gm at 1 kHz, where no capacitor matters
set values = ( )
foreach temperature -20 -5 10 27 40 55 70 85
  option temp=$temperature
  ac lin 1 1k 1k
  let gm_point = 1e6 * mag(i(Vmeter_z2))
  echo "gm at $temperature C: $&gm_point uS"
  set values = ( $values $&gm_point )
end
compose gm_us values $values

* deviation from 27 C
let gm_typical_us = gm_us[3]
let deviation = 100 * (gm_us / gm_typical_us - 1)
let gm_cold_us = gm_us[0]
let gm_hot_us = gm_us[7]
let gm_high_pct = vecmax(deviation)
let gm_low_pct = vecmin(deviation)
let gm_spread_pct = max(abs(gm_high_pct), abs(gm_low_pct))
echo "gm_typical_us = $&gm_typical_us"
echo "gm_cold_us = $&gm_cold_us"
echo "gm_hot_us = $&gm_hot_us"
echo "gm_high_pct = $&gm_high_pct"
echo "gm_low_pct = $&gm_low_pct"
echo "gm_spread_pct = $&gm_spread_pct"
.endc

.end
