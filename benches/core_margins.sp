DROQ core operating-point margins
* ============================================================================
* core_margins.sp : tail Vds - Vdsat through a wake-up
* ============================================================================

* Device parameters need the schematic: run with --schematic.
.include spice/droq.spice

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

Xdroq      vdd      0        en       boost_dis iref     iout_i   iout_q   droq

* ----------------------------------------------------------------------------
* Electrode and tissue loads
* ----------------------------------------------------------------------------

Rtissue_i  iout_i   electrode_i 2k
Celect_i   electrode_i 0     10n
Cdemod_i   iout_i   0        2p
Rtissue_q  iout_q   electrode_q 2k
Celect_q   electrode_q 0     10n
Cdemod_q   iout_q   0        2p

.control
set num_threads=1
save @m.xdroq.xcore.xcdta1.xml1.msky130_fd_pr__nfet_01v8[gm] @m.xdroq.xcore.xcdta1.xmlt.msky130_fd_pr__nfet_01v8[vds] @m.xdroq.xcore.xcdta1.xmlt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdroq.xcore.xcdta1.xmat1.msky130_fd_pr__nfet_01v8[vds] @m.xdroq.xcore.xcdta1.xmat1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdroq.xcore.xcdta1.xmct.msky130_fd_pr__nfet_01v8[vds] @m.xdroq.xcore.xcdta1.xmct.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdroq.xcore.xcdta2.xmlt.msky130_fd_pr__nfet_01v8[vds] @m.xdroq.xcore.xcdta2.xmlt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdroq.xcore.xcdta2.xmat1.msky130_fd_pr__nfet_01v8[vds] @m.xdroq.xcore.xcdta2.xmat1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdroq.xcore.xcdta2.xmct.msky130_fd_pr__nfet_01v8[vds] @m.xdroq.xcore.xcdta2.xmct.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 20.2u 0 2n

* margin of each tail over the settled cycles, the worse CDTA
let loss1 = @m.xdroq.xcore.xcdta1.xmlt.msky130_fd_pr__nfet_01v8[vds] - @m.xdroq.xcore.xcdta1.xmlt.msky130_fd_pr__nfet_01v8[vdsat]
let loss2 = @m.xdroq.xcore.xcdta2.xmlt.msky130_fd_pr__nfet_01v8[vds] - @m.xdroq.xcore.xcdta2.xmlt.msky130_fd_pr__nfet_01v8[vdsat]
let main1 = @m.xdroq.xcore.xcdta1.xmat1.msky130_fd_pr__nfet_01v8[vds] - @m.xdroq.xcore.xcdta1.xmat1.msky130_fd_pr__nfet_01v8[vdsat]
let main2 = @m.xdroq.xcore.xcdta2.xmat1.msky130_fd_pr__nfet_01v8[vds] - @m.xdroq.xcore.xcdta2.xmat1.msky130_fd_pr__nfet_01v8[vdsat]
let cond1 = @m.xdroq.xcore.xcdta1.xmct.msky130_fd_pr__nfet_01v8[vds] - @m.xdroq.xcore.xcdta1.xmct.msky130_fd_pr__nfet_01v8[vdsat]
let cond2 = @m.xdroq.xcore.xcdta2.xmct.msky130_fd_pr__nfet_01v8[vds] - @m.xdroq.xcore.xcdta2.xmct.msky130_fd_pr__nfet_01v8[vdsat]
meas tran loss1_min min loss1 from=12.2u to=20.2u
meas tran loss2_min min loss2 from=12.2u to=20.2u
meas tran main1_min min main1 from=12.2u to=20.2u
meas tran main2_min min main2 from=12.2u to=20.2u
meas tran cond1_min min cond1 from=12.2u to=20.2u
meas tran cond2_min min cond2 from=12.2u to=20.2u
let loss_tail_margin_v = min(loss1_min, loss2_min)
let main_tail_margin_v = min(main1_min, main2_min)
let condition_tail_margin_v = min(cond1_min, cond2_min)
echo "loss_tail_margin_v = $&loss_tail_margin_v"
echo "main_tail_margin_v = $&main_tail_margin_v"
echo "condition_tail_margin_v = $&condition_tail_margin_v"

* loss pair transconductance, against the condition balance
meas tran loss_gm avg @m.xdroq.xcore.xcdta1.xml1.msky130_fd_pr__nfet_01v8[gm] from=12.2u to=20.2u
let loss_gm_us = loss_gm * 1e6
echo "loss_gm_us = $&loss_gm_us"
.endc

.end
