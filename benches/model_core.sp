DROQ model parameters from the core on droq_bias
* ============================================================================
* model_core.sp : core gm, z admittance and excess phase
* ============================================================================

* Fields between at signs are filled in by droq.model with the corner's
* files, the analysis settings, and the extracted loss and condition
* devices of CDTA1, found by their gates on z1.

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}
Iref       0        iref     10u
Rref       iref     0        10Meg
Ven        en       0        {vdd}
Vboost     boost_dis 0       0

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

* I_F and vr come from droq_bias and I_C from the AGC preset, as in the
* whole circuit. Itrim adds a known step to I_C for the condition slope.
* droq_bias and droq_core are placed as their ports stand before the
* frequency DAC. Any code inputs that it adds take the default code 4 here.
Xbias      vdd 0 en boost_dis iref ibf_bias ibb iref2 ibd iba_bias ibs_bias vr pd ready kick_bias iout_i iout_q droq_bias
Vmeter_if  ibf_bias ibf      0
Vmeter_ba  iba_bias iba      0
Vmeter_bs  ibs_bias ibs      0
Vkick      kick_bias kick    dc 0 ac 0
Xcore      vdd 0 iout_i iout_q zd_i zd_q vr ibf ibc pd ready kick droq_core
Xagc       vdd 0 vr ibc_agc iba ibs vr ready joined pd droq_agc
Vmeter_ic  ibc_agc  ibc      0
Itrim      vdd      ibc      0
Vjoined    joined   0        0

* detector bias lines, held near their levels in droq_detector
Vibb       ibb      0        {vdd-0.8}
Viref2     iref2    0        1.2
Vibd       ibd      0        0.7

* outputs and detector copies held at vr
Eout_i     out_i    0        vr 0 1
Vout_i     out_i    iout_i   dc 0 ac 0
Eout_q     iout_q   0        vr 0 1
Ezd_i      zd_i     0        vr 0 1
Ezd_q      zd_q     0        vr 0 1

* ----------------------------------------------------------------------------
* z nodes driven or held against vr
* ----------------------------------------------------------------------------

Vdrive_1   drive_1  0        dc 0 ac 1
Vdrive_2   drive_2  0        dc 0 ac 0
Ez_1       zs_1     drive_1  vr 0 1
Ez_2       zs_2     drive_2  vr 0 1
Vmeter_z1  zs_1     xcore.z1 0
Vmeter_z2  zs_2     xcore.z2 0

.control
set num_threads=1
set numdgt=10

* operating point
op
let if_a = i(vmeter_if)
let ic_a = i(vmeter_ic)
let iba_a = i(vmeter_ba)
let ibs_a = i(vmeter_bs)
let ibb_a = -i(vibb)
let iref2_a = i(viref2)
let ibd_a = i(vibd)
let vr_v = v(vr)
let loss_gm_s = @m.xcore.@LOSS_I@.msky130_fd_pr__nfet_01v8[gm]
let loss_id_a = @m.xcore.@LOSS_I@.msky130_fd_pr__nfet_01v8[id]
let condition_gm_s = @m.xcore.@CONDITION_I@.msky130_fd_pr__nfet_01v8[gm]
let condition_id_a = @m.xcore.@CONDITION_I@.msky130_fd_pr__nfet_01v8[id]
echo "op_if_a = $&if_a"
echo "op_ic_a = $&ic_a"
echo "op_iba_a = $&iba_a"
echo "op_ibs_a = $&ibs_a"
echo "op_ibb_a = $&ibb_a"
echo "op_iref2_a = $&iref2_a"
echo "op_ibd_a = $&ibd_a"
echo "op_vr_v = $&vr_v"
echo "op_loss_gm_s = $&loss_gm_s"
echo "op_loss_id_a = $&loss_id_a"
echo "op_condition_gm_s = $&condition_gm_s"
echo "op_condition_id_a = $&condition_id_a"

* z1 driven, z2 held, at the low and the reference frequency
ac lin 3 @F_LOW@ @F_REF@
let y_re = real(i(vmeter_z1))
let y_im = imag(i(vmeter_z1))
let h_re = real(i(vmeter_z2))
let h_im = imag(i(vmeter_z2))
echo "drive1_y11_re = $&y_re"
echo "drive1_y11_im = $&y_im"
echo "drive1_h21_re = $&h_re"
echo "drive1_h21_im = $&h_im"

* z2 driven, z1 held
alter vdrive_1 acmag=0
alter vdrive_2 acmag=1
ac lin 3 @F_LOW@ @F_REF@
let y_re = real(i(vmeter_z2))
let y_im = imag(i(vmeter_z2))
let h_re = real(i(vmeter_z1))
let h_im = imag(i(vmeter_z1))
echo "drive2_y22_re = $&y_re"
echo "drive2_y22_im = $&y_im"
echo "drive2_h12_re = $&h_re"
echo "drive2_h12_im = $&h_im"

* Kick edge into z1 with both z nodes held, and the output admittance of
* iout_i in the same run. The output source is a thousandth of the kick,
* so its coupling into z1 stays below 0.1 % of the kick current.
alter vdrive_2 acmag=0
alter vkick acmag=1
alter vout_i acmag=1m
ac lin 3 @F_LOW@ @F_REF@
let k_im = imag(i(vmeter_z1))
let o_re = real(i(vout_i)) / 1m
echo "kick_im = $&k_im"
echo "out_re = $&o_re"

* I_C raised by Itrim, z1 driven again
alter vkick acmag=0
alter vout_i acmag=0
alter vdrive_1 acmag=1
alter itrim dc=@I_TRIM@
ac lin 3 @F_LOW@ @F_REF@
let y_re = real(i(vmeter_z1))
echo "trim_y11_re = $&y_re"

* Main pair and the z node's own pairs at the settled z amplitude either
* side of vr, I_C back at its preset. Three points: a finer sweep failed Newton at most points and took
* 47 s in gmin stepping.
alter itrim dc=0
dc vdrive_1 -@Z_SWING@ @Z_SWING@ @Z_SWING@
wrdata @SWEEP@ i(vmeter_z2) i(vmeter_z1)
echo "sweep_done = 1"
.endc

.end
