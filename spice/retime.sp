.subckt retime ph0 ph3 ph8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss

* first buffer of each pair
xb0 vss vdd ph0 c0 BUFx2_ASAP7_75t_R
xb3 vss vdd ph3 d3 BUFx2_ASAP7_75t_R
xb8 vss vdd ph8 d8 BUFx2_ASAP7_75t_R

* logic clock
* a stronger buffer for the twelve flops on cm, with a twin on d8 to keep c0 and d8 loaded alike
xcm vss vdd c0 cm BUFx4_ASAP7_75t_R
xdm vss vdd d8 dm BUFx4_ASAP7_75t_R
xcn vss vdd cm cn INVx2_ASAP7_75t_R

* narrow window, early edge
xwe1 vss vdd d8 we1 BUFx2_ASAP7_75t_R
xwe2 vss vdd we1 we2 BUFx2_ASAP7_75t_R
xde vss vdd we2 de BUFx2_ASAP7_75t_R
xce vss vdd c0 ce BUFx2_ASAP7_75t_R
xfe vss vdd ce de fe_n DFFHQNx1_ASAP7_75t_R
xse vss vdd cm fe_n early DFFHQNx1_ASAP7_75t_R

* narrow window, late edge
xdl vss vdd d8 dl BUFx2_ASAP7_75t_R
xwl1 vss vdd c0 wl1 BUFx2_ASAP7_75t_R
xwl2 vss vdd wl1 wl2 BUFx2_ASAP7_75t_R
xcl vss vdd wl2 cl BUFx2_ASAP7_75t_R
xfl vss vdd cl dl fl_n DFFHQNx1_ASAP7_75t_R
xsl vss vdd cm fl_n late DFFHQNx1_ASAP7_75t_R

* wide window, early edge
xve1 vss vdd d8 ve1 BUFx2_ASAP7_75t_R
xve2 vss vdd ve1 ve2 BUFx2_ASAP7_75t_R
xve3 vss vdd ve2 ve3 BUFx2_ASAP7_75t_R
xve4 vss vdd ve3 ve4 BUFx2_ASAP7_75t_R
xve5 vss vdd ve4 ve5 BUFx2_ASAP7_75t_R
xdve vss vdd ve5 dve BUFx2_ASAP7_75t_R
xcve vss vdd c0 cve BUFx2_ASAP7_75t_R
xfve vss vdd cve dve fve_n DFFHQNx1_ASAP7_75t_R
xsve vss vdd cm fve_n wide_early DFFHQNx1_ASAP7_75t_R

* wide window, late edge
xdvl vss vdd d8 dvl BUFx2_ASAP7_75t_R
xvl1 vss vdd c0 vl1 BUFx2_ASAP7_75t_R
xvl2 vss vdd vl1 vl2 BUFx2_ASAP7_75t_R
xvl3 vss vdd vl2 vl3 BUFx2_ASAP7_75t_R
xvl4 vss vdd vl3 vl4 BUFx2_ASAP7_75t_R
xvl5 vss vdd vl4 vl5 BUFx2_ASAP7_75t_R
xcvl vss vdd vl5 cvl BUFx2_ASAP7_75t_R
xfvl vss vdd cvl dvl fvl_n DFFHQNx1_ASAP7_75t_R
xsvl vss vdd cm fvl_n wide_late DFFHQNx1_ASAP7_75t_R

* window flags
xil vss vdd late late_n INVx1_ASAP7_75t_R
xwin vss vdd early late_n win_in NOR2xp33_ASAP7_75t_R
xive vss vdd wide_early wide_early_n INVx1_ASAP7_75t_R
xwout vss vdd wide_early_n wide_late win_out NAND2xp5_ASAP7_75t_R

* harmonic check
xdh vss vdd d3 dh BUFx2_ASAP7_75t_R
xch vss vdd c0 ch BUFx2_ASAP7_75t_R
xfh vss vdd ch dh fh_n DFFHQNx1_ASAP7_75t_R
xsh vss vdd cm fh_n harm DFFHQNx1_ASAP7_75t_R

* run and lvl to ph0
xir vss vdd run run_n INVx1_ASAP7_75t_R
xr1 vss vdd cm run_n r1 DFFHQNx1_ASAP7_75t_R
xr2 vss vdd cm r1 r2_n DFFHQNx1_ASAP7_75t_R
xor vss vdd r2_n run_r INVx2_ASAP7_75t_R
xil1 vss vdd lvl lvl_n INVx1_ASAP7_75t_R
xl1 vss vdd cm lvl_n l1 DFFHQNx1_ASAP7_75t_R
xl2 vss vdd cm l1 l2_n DFFHQNx1_ASAP7_75t_R
xol vss vdd l2_n lvl_r INVx2_ASAP7_75t_R

* search sample
* the replica flop launches one period after lvl_r, through the same flop, inverter and
* buffer pair as the launch and ph8, so the clock-to-output delay cancels and the
* sampler is clocked exactly once for each rise of lvl_r
xf2 vss vdd cm lvl_r f2_n DFFHQNx1_ASAP7_75t_R
xo2 vss vdd f2_n q2 INVx2_ASAP7_75t_R
xq1 vss vdd q2 q2a BUFx2_ASAP7_75t_R
xq2 vss vdd q2a q2b BUFx2_ASAP7_75t_R
xds vss vdd d8 ds BUFx2_ASAP7_75t_R
xfs vss vdd q2b ds fs_n DFFHQNx1_ASAP7_75t_R
xss vss vdd cm fs_n sign DFFHQNx1_ASAP7_75t_R

* release on the falling edge of ph0
xt1 vss vdd cm vss vdd start t1 DFFASRHQNx1_ASAP7_75t_R
xt2 vss vdd cn t1 start vdd t2_n DFFASRHQNx1_ASAP7_75t_R
xot vss vdd t2_n start_r INVx2_ASAP7_75t_R

Cw_c0 c0 vss {0.15f*wire*cscale}
Cw_d3 d3 vss {0.15f*wire*cscale}
Cw_d8 d8 vss {0.15f*wire*cscale}
Cw_cm cm vss {0.15f*wire*cscale}
Cw_dm dm vss {0.15f*wire*cscale}
Cw_cn cn vss {0.15f*wire*cscale}
Cw_we1 we1 vss {0.15f*wire*cscale}
Cw_we2 we2 vss {0.15f*wire*cscale}
Cw_de de vss {0.15f*wire*cscale}
Cw_ce ce vss {0.15f*wire*cscale}
Cw_fe_n fe_n vss {0.15f*wire*cscale}
Cw_early early vss {0.15f*wire*cscale}
Cw_dl dl vss {0.15f*wire*cscale}
Cw_wl1 wl1 vss {0.15f*wire*cscale}
Cw_wl2 wl2 vss {0.15f*wire*cscale}
Cw_cl cl vss {0.15f*wire*cscale}
Cw_fl_n fl_n vss {0.15f*wire*cscale}
Cw_late late vss {0.15f*wire*cscale}
Cw_ve1 ve1 vss {0.15f*wire*cscale}
Cw_ve2 ve2 vss {0.15f*wire*cscale}
Cw_ve3 ve3 vss {0.15f*wire*cscale}
Cw_ve4 ve4 vss {0.15f*wire*cscale}
Cw_ve5 ve5 vss {0.15f*wire*cscale}
Cw_dve dve vss {0.15f*wire*cscale}
Cw_cve cve vss {0.15f*wire*cscale}
Cw_fve_n fve_n vss {0.15f*wire*cscale}
Cw_wide_early wide_early vss {0.15f*wire*cscale}
Cw_dvl dvl vss {0.15f*wire*cscale}
Cw_vl1 vl1 vss {0.15f*wire*cscale}
Cw_vl2 vl2 vss {0.15f*wire*cscale}
Cw_vl3 vl3 vss {0.15f*wire*cscale}
Cw_vl4 vl4 vss {0.15f*wire*cscale}
Cw_vl5 vl5 vss {0.15f*wire*cscale}
Cw_cvl cvl vss {0.15f*wire*cscale}
Cw_fvl_n fvl_n vss {0.15f*wire*cscale}
Cw_wide_late wide_late vss {0.15f*wire*cscale}
Cw_late_n late_n vss {0.15f*wire*cscale}
Cw_win_in win_in vss {0.15f*wire*cscale}
Cw_wide_early_n wide_early_n vss {0.15f*wire*cscale}
Cw_win_out win_out vss {0.15f*wire*cscale}
Cw_dh dh vss {0.15f*wire*cscale}
Cw_ch ch vss {0.15f*wire*cscale}
Cw_fh_n fh_n vss {0.15f*wire*cscale}
Cw_harm harm vss {0.15f*wire*cscale}
Cw_run_n run_n vss {0.15f*wire*cscale}
Cw_r1 r1 vss {0.15f*wire*cscale}
Cw_r2_n r2_n vss {0.15f*wire*cscale}
Cw_run_r run_r vss {0.15f*wire*cscale}
Cw_lvl_n lvl_n vss {0.15f*wire*cscale}
Cw_l1 l1 vss {0.15f*wire*cscale}
Cw_l2_n l2_n vss {0.15f*wire*cscale}
Cw_lvl_r lvl_r vss {0.15f*wire*cscale}
Cw_f2_n f2_n vss {0.15f*wire*cscale}
Cw_q2 q2 vss {0.15f*wire*cscale}
Cw_q2a q2a vss {0.15f*wire*cscale}
Cw_q2b q2b vss {0.15f*wire*cscale}
Cw_ds ds vss {0.15f*wire*cscale}
Cw_fs_n fs_n vss {0.15f*wire*cscale}
Cw_sign sign vss {0.15f*wire*cscale}
Cw_t1 t1 vss {0.15f*wire*cscale}
Cw_t2_n t2_n vss {0.15f*wire*cscale}
Cw_start_r start_r vss {0.15f*wire*cscale}
.ends
