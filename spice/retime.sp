.subckt retime ph0 ph3 ph8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss

* first inverter of each kit pair
xi0 vss vdd ph0 c0n INVx2_ASAP7_75t_R
xi3 vss vdd ph3 d3n INVx2_ASAP7_75t_R
xi8 vss vdd ph8 d8n INVx2_ASAP7_75t_R

* logic clock and its twin load on d8n
Ncmp cm c0n vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: ten flops and the sync stages
Ncmn cm c0n vss vss nmos_lvt l=20n nfin=3
Ncmbp cmb cm vdd vdd pmos_lvt l=20n nfin=4
Ncmbn cmb cm vss vss nmos_lvt l=20n nfin=3
Ndmp dm d8n vdd vdd pmos_lvt l=20n nfin=4 $ dummy: c0n and d8n loaded alike
Ndmn dm d8n vss vss nmos_lvt l=20n nfin=3

* narrow window, early edge
Nwe1p we1 d8n vdd vdd pmos_lvt l=20n nfin=1 $ four more stages than the late edge: the sampler reads late
Nwe1n we1 d8n vss vss nmos_lvt l=20n nfin=1
Nwe2p we2 we1 vdd vdd pmos_lvt l=20n nfin=1
Nwe2n we2 we1 vss vss nmos_lvt l=20n nfin=1
Nwe3p we3 we2 vdd vdd pmos_lvt l=20n nfin=1
Nwe3n we3 we2 vss vss nmos_lvt l=20n nfin=1
Nwe4p we4 we3 vdd vdd pmos_lvt l=20n nfin=1
Nwe4n we4 we3 vss vss nmos_lvt l=20n nfin=1
Nwe5p we5 we4 vdd vdd pmos_lvt l=20n nfin=1
Nwe5n we5 we4 vss vss nmos_lvt l=20n nfin=1
Nwe6p we6 we5 vdd vdd pmos_lvt l=20n nfin=1
Nwe6n we6 we5 vss vss nmos_lvt l=20n nfin=1
xde vss vdd we6 de INVx1_ASAP7_75t_R
xce vss vdd c0n ce INVx1_ASAP7_75t_R
Nfe1 fe_s1 de vdd vdd pmos_lvt l=20n nfin=1
Nfe2 fe_n1 ce fe_s1 vdd pmos_lvt l=20n nfin=1
Nfe3 fe_n1 de vss vss nmos_lvt l=20n nfin=1
Nfe4 fe_n2 ce vdd vdd pmos_lvt l=20n nfin=1
Nfe5 fe_n2 fe_n1 fe_s2 vss nmos_lvt l=20n nfin=1
Nfe6 fe_s2 ce vss vss nmos_lvt l=20n nfin=1
Nfe7 fe_n fe_n2 vdd vdd pmos_lvt l=20n nfin=1
Nfe8 fe_n fe_n2 fe_s3 vss nmos_lvt l=20n nfin=1
Nfe9 fe_s3 ce vss vss nmos_lvt l=20n nfin=1
Nsean se_m1 cm fe_n vss nmos_lvt l=20n nfin=1
Nseap se_m1 cmb fe_n vdd pmos_lvt l=20n nfin=1
Nsebp se_m2 se_m1 vdd vdd pmos_lvt l=20n nfin=1
Nsebn se_m2 se_m1 vss vss nmos_lvt l=20n nfin=1
Nsecp se_m3 se_m2 vdd vdd pmos_lvt l=20n nfin=1
Nsecn se_m3 se_m2 vss vss nmos_lvt l=20n nfin=1
Nsedn se_m1 cmb se_m3 vss nmos_lvt l=20n nfin=1
Nsedp se_m1 cm se_m3 vdd pmos_lvt l=20n nfin=1
Nseen se_s1 cmb se_m2 vss nmos_lvt l=20n nfin=1
Nseep se_s1 cm se_m2 vdd pmos_lvt l=20n nfin=1
Nsefp early_n se_s1 vdd vdd pmos_lvt l=20n nfin=1
Nsefn early_n se_s1 vss vss nmos_lvt l=20n nfin=1
Nsegp early early_n vdd vdd pmos_lvt l=20n nfin=1
Nsegn early early_n vss vss nmos_lvt l=20n nfin=1
Nsehn se_s1 cm early vss nmos_lvt l=20n nfin=1
Nsehp se_s1 cmb early vdd pmos_lvt l=20n nfin=1

* narrow window, late edge
xdl vss vdd d8n dl INVx1_ASAP7_75t_R
Nwl1p wl1 c0n vdd vdd pmos_lvt l=24n nfin=1
Nwl1n wl1 c0n vss vss nmos_lvt l=24n nfin=1
Nwl2p wl2 wl1 vdd vdd pmos_lvt l=24n nfin=1
Nwl2n wl2 wl1 vss vss nmos_lvt l=24n nfin=1
xcl vss vdd wl2 cl INVx1_ASAP7_75t_R
Nfl1 fl_s1 dl vdd vdd pmos_lvt l=20n nfin=1
Nfl2 fl_n1 cl fl_s1 vdd pmos_lvt l=20n nfin=1
Nfl3 fl_n1 dl vss vss nmos_lvt l=20n nfin=1
Nfl4 fl_n2 cl vdd vdd pmos_lvt l=20n nfin=1
Nfl5 fl_n2 fl_n1 fl_s2 vss nmos_lvt l=20n nfin=1
Nfl6 fl_s2 cl vss vss nmos_lvt l=20n nfin=1
Nfl7 fl_n fl_n2 vdd vdd pmos_lvt l=20n nfin=1
Nfl8 fl_n fl_n2 fl_s3 vss nmos_lvt l=20n nfin=1
Nfl9 fl_s3 cl vss vss nmos_lvt l=20n nfin=1
Nslan sl_m1 cm fl_n vss nmos_lvt l=20n nfin=1
Nslap sl_m1 cmb fl_n vdd pmos_lvt l=20n nfin=1
Nslbp sl_m2 sl_m1 vdd vdd pmos_lvt l=20n nfin=1
Nslbn sl_m2 sl_m1 vss vss nmos_lvt l=20n nfin=1
Nslcp sl_m3 sl_m2 vdd vdd pmos_lvt l=20n nfin=1
Nslcn sl_m3 sl_m2 vss vss nmos_lvt l=20n nfin=1
Nsldn sl_m1 cmb sl_m3 vss nmos_lvt l=20n nfin=1
Nsldp sl_m1 cm sl_m3 vdd pmos_lvt l=20n nfin=1
Nslen sl_s1 cmb sl_m2 vss nmos_lvt l=20n nfin=1
Nslep sl_s1 cm sl_m2 vdd pmos_lvt l=20n nfin=1
Nslfp late_n sl_s1 vdd vdd pmos_lvt l=20n nfin=1
Nslfn late_n sl_s1 vss vss nmos_lvt l=20n nfin=1
Nslgp late late_n vdd vdd pmos_lvt l=20n nfin=1
Nslgn late late_n vss vss nmos_lvt l=20n nfin=1
Nslhn sl_s1 cm late vss nmos_lvt l=20n nfin=1
Nslhp sl_s1 cmb late vdd pmos_lvt l=20n nfin=1

* wide window, early edge
Nve1p ve1 d8n vdd vdd pmos_lvt l=28n nfin=1
Nve1n ve1 d8n vss vss nmos_lvt l=28n nfin=1
Nve2p ve2 ve1 vdd vdd pmos_lvt l=28n nfin=1
Nve2n ve2 ve1 vss vss nmos_lvt l=28n nfin=1
Nve3p ve3 ve2 vdd vdd pmos_lvt l=28n nfin=1
Nve3n ve3 ve2 vss vss nmos_lvt l=28n nfin=1
Nve4p ve4 ve3 vdd vdd pmos_lvt l=28n nfin=1
Nve4n ve4 ve3 vss vss nmos_lvt l=28n nfin=1
Nve5p ve5 ve4 vdd vdd pmos_lvt l=28n nfin=1
Nve5n ve5 ve4 vss vss nmos_lvt l=28n nfin=1
Nve6p ve6 ve5 vdd vdd pmos_lvt l=28n nfin=1
Nve6n ve6 ve5 vss vss nmos_lvt l=28n nfin=1
Nve7p ve7 ve6 vdd vdd pmos_lvt l=28n nfin=1
Nve7n ve7 ve6 vss vss nmos_lvt l=28n nfin=1
Nve8p ve8 ve7 vdd vdd pmos_lvt l=28n nfin=1
Nve8n ve8 ve7 vss vss nmos_lvt l=28n nfin=1
Nve9p ve9 ve8 vdd vdd pmos_lvt l=28n nfin=1
Nve9n ve9 ve8 vss vss nmos_lvt l=28n nfin=1
Nve10p ve10 ve9 vdd vdd pmos_lvt l=28n nfin=1
Nve10n ve10 ve9 vss vss nmos_lvt l=28n nfin=1
xdve vss vdd ve10 dve INVx1_ASAP7_75t_R
xcve vss vdd c0n cve INVx1_ASAP7_75t_R
Nfve1 fve_s1 dve vdd vdd pmos_lvt l=20n nfin=1
Nfve2 fve_n1 cve fve_s1 vdd pmos_lvt l=20n nfin=1
Nfve3 fve_n1 dve vss vss nmos_lvt l=20n nfin=1
Nfve4 fve_n2 cve vdd vdd pmos_lvt l=20n nfin=1
Nfve5 fve_n2 fve_n1 fve_s2 vss nmos_lvt l=20n nfin=1
Nfve6 fve_s2 cve vss vss nmos_lvt l=20n nfin=1
Nfve7 fve_n fve_n2 vdd vdd pmos_lvt l=20n nfin=1
Nfve8 fve_n fve_n2 fve_s3 vss nmos_lvt l=20n nfin=1
Nfve9 fve_s3 cve vss vss nmos_lvt l=20n nfin=1
Nsvean sve_m1 cm fve_n vss nmos_lvt l=20n nfin=1
Nsveap sve_m1 cmb fve_n vdd pmos_lvt l=20n nfin=1
Nsvebp sve_m2 sve_m1 vdd vdd pmos_lvt l=20n nfin=1
Nsvebn sve_m2 sve_m1 vss vss nmos_lvt l=20n nfin=1
Nsvecp sve_m3 sve_m2 vdd vdd pmos_lvt l=20n nfin=1
Nsvecn sve_m3 sve_m2 vss vss nmos_lvt l=20n nfin=1
Nsvedn sve_m1 cmb sve_m3 vss nmos_lvt l=20n nfin=1
Nsvedp sve_m1 cm sve_m3 vdd pmos_lvt l=20n nfin=1
Nsveen sve_s1 cmb sve_m2 vss nmos_lvt l=20n nfin=1
Nsveep sve_s1 cm sve_m2 vdd pmos_lvt l=20n nfin=1
Nsvefp wide_early_n sve_s1 vdd vdd pmos_lvt l=20n nfin=1
Nsvefn wide_early_n sve_s1 vss vss nmos_lvt l=20n nfin=1
Nsvegp wide_early wide_early_n vdd vdd pmos_lvt l=20n nfin=1
Nsvegn wide_early wide_early_n vss vss nmos_lvt l=20n nfin=1
Nsvehn sve_s1 cm wide_early vss nmos_lvt l=20n nfin=1
Nsvehp sve_s1 cmb wide_early vdd pmos_lvt l=20n nfin=1

* wide window, late edge
xdvl vss vdd d8n dvl INVx1_ASAP7_75t_R
Nvl1p vl1 c0n vdd vdd pmos_lvt l=28n nfin=1
Nvl1n vl1 c0n vss vss nmos_lvt l=28n nfin=1
Nvl2p vl2 vl1 vdd vdd pmos_lvt l=28n nfin=1
Nvl2n vl2 vl1 vss vss nmos_lvt l=28n nfin=1
Nvl3p vl3 vl2 vdd vdd pmos_lvt l=28n nfin=1
Nvl3n vl3 vl2 vss vss nmos_lvt l=28n nfin=1
Nvl4p vl4 vl3 vdd vdd pmos_lvt l=28n nfin=1
Nvl4n vl4 vl3 vss vss nmos_lvt l=28n nfin=1
Nvl5p vl5 vl4 vdd vdd pmos_lvt l=28n nfin=1
Nvl5n vl5 vl4 vss vss nmos_lvt l=28n nfin=1
Nvl6p vl6 vl5 vdd vdd pmos_lvt l=28n nfin=1
Nvl6n vl6 vl5 vss vss nmos_lvt l=28n nfin=1
Nvl7p vl7 vl6 vdd vdd pmos_lvt l=28n nfin=1
Nvl7n vl7 vl6 vss vss nmos_lvt l=28n nfin=1
Nvl8p vl8 vl7 vdd vdd pmos_lvt l=28n nfin=1
Nvl8n vl8 vl7 vss vss nmos_lvt l=28n nfin=1
Nvl9p vl9 vl8 vdd vdd pmos_lvt l=28n nfin=1
Nvl9n vl9 vl8 vss vss nmos_lvt l=28n nfin=1
Nvl10p vl10 vl9 vdd vdd pmos_lvt l=28n nfin=1
Nvl10n vl10 vl9 vss vss nmos_lvt l=28n nfin=1
xcvl vss vdd vl10 cvl INVx1_ASAP7_75t_R
Nfvl1 fvl_s1 dvl vdd vdd pmos_lvt l=20n nfin=1
Nfvl2 fvl_n1 cvl fvl_s1 vdd pmos_lvt l=20n nfin=1
Nfvl3 fvl_n1 dvl vss vss nmos_lvt l=20n nfin=1
Nfvl4 fvl_n2 cvl vdd vdd pmos_lvt l=20n nfin=1
Nfvl5 fvl_n2 fvl_n1 fvl_s2 vss nmos_lvt l=20n nfin=1
Nfvl6 fvl_s2 cvl vss vss nmos_lvt l=20n nfin=1
Nfvl7 fvl_n fvl_n2 vdd vdd pmos_lvt l=20n nfin=1
Nfvl8 fvl_n fvl_n2 fvl_s3 vss nmos_lvt l=20n nfin=1
Nfvl9 fvl_s3 cvl vss vss nmos_lvt l=20n nfin=1
Nsvlan svl_m1 cm fvl_n vss nmos_lvt l=20n nfin=1
Nsvlap svl_m1 cmb fvl_n vdd pmos_lvt l=20n nfin=1
Nsvlbp svl_m2 svl_m1 vdd vdd pmos_lvt l=20n nfin=1
Nsvlbn svl_m2 svl_m1 vss vss nmos_lvt l=20n nfin=1
Nsvlcp svl_m3 svl_m2 vdd vdd pmos_lvt l=20n nfin=1
Nsvlcn svl_m3 svl_m2 vss vss nmos_lvt l=20n nfin=1
Nsvldn svl_m1 cmb svl_m3 vss nmos_lvt l=20n nfin=1
Nsvldp svl_m1 cm svl_m3 vdd pmos_lvt l=20n nfin=1
Nsvlen svl_s1 cmb svl_m2 vss nmos_lvt l=20n nfin=1
Nsvlep svl_s1 cm svl_m2 vdd pmos_lvt l=20n nfin=1
Nsvlfp wide_late_n svl_s1 vdd vdd pmos_lvt l=20n nfin=1
Nsvlfn wide_late_n svl_s1 vss vss nmos_lvt l=20n nfin=1
Nsvlgp wide_late wide_late_n vdd vdd pmos_lvt l=20n nfin=1
Nsvlgn wide_late wide_late_n vss vss nmos_lvt l=20n nfin=1
Nsvlhn svl_s1 cm wide_late vss nmos_lvt l=20n nfin=1
Nsvlhp svl_s1 cmb wide_late vdd pmos_lvt l=20n nfin=1

* window flags
Nwi1 wi_s early vdd vdd pmos_lvt l=20n nfin=1
Nwi2 win_in late_n wi_s vdd pmos_lvt l=20n nfin=1
Nwi3 win_in early vss vss nmos_lvt l=20n nfin=1
Nwi4 win_in late_n vss vss nmos_lvt l=20n nfin=1
Nwo1 win_out wide_early_n vdd vdd pmos_lvt l=20n nfin=1
Nwo2 win_out wide_late vdd vdd pmos_lvt l=20n nfin=1
Nwo3 win_out wide_early_n wo_s vss nmos_lvt l=20n nfin=1
Nwo4 wo_s wide_late vss vss nmos_lvt l=20n nfin=1

* harmonic check
xdh vss vdd d3n dh INVx1_ASAP7_75t_R
xch vss vdd c0n ch INVx1_ASAP7_75t_R
Nfh1 fh_s1 dh vdd vdd pmos_lvt l=20n nfin=1
Nfh2 fh_n1 ch fh_s1 vdd pmos_lvt l=20n nfin=1
Nfh3 fh_n1 dh vss vss nmos_lvt l=20n nfin=1
Nfh4 fh_n2 ch vdd vdd pmos_lvt l=20n nfin=1
Nfh5 fh_n2 fh_n1 fh_s2 vss nmos_lvt l=20n nfin=1
Nfh6 fh_s2 ch vss vss nmos_lvt l=20n nfin=1
Nfh7 fh_n fh_n2 vdd vdd pmos_lvt l=20n nfin=1
Nfh8 fh_n fh_n2 fh_s3 vss nmos_lvt l=20n nfin=1
Nfh9 fh_s3 ch vss vss nmos_lvt l=20n nfin=1
Nshan sh_m1 cm fh_n vss nmos_lvt l=20n nfin=1
Nshap sh_m1 cmb fh_n vdd pmos_lvt l=20n nfin=1
Nshbp sh_m2 sh_m1 vdd vdd pmos_lvt l=20n nfin=1
Nshbn sh_m2 sh_m1 vss vss nmos_lvt l=20n nfin=1
Nshcp sh_m3 sh_m2 vdd vdd pmos_lvt l=20n nfin=1
Nshcn sh_m3 sh_m2 vss vss nmos_lvt l=20n nfin=1
Nshdn sh_m1 cmb sh_m3 vss nmos_lvt l=20n nfin=1
Nshdp sh_m1 cm sh_m3 vdd pmos_lvt l=20n nfin=1
Nshen sh_s1 cmb sh_m2 vss nmos_lvt l=20n nfin=1
Nshep sh_s1 cm sh_m2 vdd pmos_lvt l=20n nfin=1
Nshfp harm_n sh_s1 vdd vdd pmos_lvt l=20n nfin=1
Nshfn harm_n sh_s1 vss vss nmos_lvt l=20n nfin=1
Nshgp harm harm_n vdd vdd pmos_lvt l=20n nfin=1
Nshgn harm harm_n vss vss nmos_lvt l=20n nfin=1
Nshhn sh_s1 cm harm vss nmos_lvt l=20n nfin=1
Nshhp sh_s1 cmb harm vdd pmos_lvt l=20n nfin=1

* run and lvl to ph0
Nr11 r1_s1 run vdd vdd pmos_lvt l=20n nfin=1
Nr12 r1_n1 cmb r1_s1 vdd pmos_lvt l=20n nfin=1
Nr13 r1_n1 run vss vss nmos_lvt l=20n nfin=1
Nr14 r1_n2 cmb vdd vdd pmos_lvt l=20n nfin=1
Nr15 r1_n2 r1_n1 r1_s2 vss nmos_lvt l=20n nfin=1
Nr16 r1_s2 cmb vss vss nmos_lvt l=20n nfin=1
Nr17 r1_n r1_n2 vdd vdd pmos_lvt l=20n nfin=1
Nr18 r1_n r1_n2 r1_s3 vss nmos_lvt l=20n nfin=1
Nr19 r1_s3 cmb vss vss nmos_lvt l=20n nfin=1
Nr2an r2_m1 cmb r1_n vss nmos_lvt l=20n nfin=1
Nr2ap r2_m1 cm r1_n vdd pmos_lvt l=20n nfin=1
Nr2bp r2_m2 r2_m1 vdd vdd pmos_lvt l=20n nfin=1
Nr2bn r2_m2 r2_m1 vss vss nmos_lvt l=20n nfin=1
Nr2cp r2_m3 r2_m2 vdd vdd pmos_lvt l=20n nfin=1
Nr2cn r2_m3 r2_m2 vss vss nmos_lvt l=20n nfin=1
Nr2dn r2_m1 cm r2_m3 vss nmos_lvt l=20n nfin=1
Nr2dp r2_m1 cmb r2_m3 vdd pmos_lvt l=20n nfin=1
Nr2en r2_s1 cm r2_m2 vss nmos_lvt l=20n nfin=1
Nr2ep r2_s1 cmb r2_m2 vdd pmos_lvt l=20n nfin=1
Nr2fp r2_q r2_s1 vdd vdd pmos_lvt l=20n nfin=1
Nr2fn r2_q r2_s1 vss vss nmos_lvt l=20n nfin=1
Nr2gp r2_qb r2_q vdd vdd pmos_lvt l=20n nfin=1
Nr2gn r2_qb r2_q vss vss nmos_lvt l=20n nfin=1
Nr2hn r2_s1 cmb r2_qb vss nmos_lvt l=20n nfin=1
Nr2hp r2_s1 cm r2_qb vdd pmos_lvt l=20n nfin=1
Nrop run_r r2_q vdd vdd pmos_lvt l=20n nfin=2
Nron run_r r2_q vss vss nmos_lvt l=20n nfin=2
Nl11 l1_s1 lvl vdd vdd pmos_lvt l=20n nfin=1
Nl12 l1_n1 cmb l1_s1 vdd pmos_lvt l=20n nfin=1
Nl13 l1_n1 lvl vss vss nmos_lvt l=20n nfin=1
Nl14 l1_n2 cmb vdd vdd pmos_lvt l=20n nfin=1
Nl15 l1_n2 l1_n1 l1_s2 vss nmos_lvt l=20n nfin=1
Nl16 l1_s2 cmb vss vss nmos_lvt l=20n nfin=1
Nl17 l1_n l1_n2 vdd vdd pmos_lvt l=20n nfin=1
Nl18 l1_n l1_n2 l1_s3 vss nmos_lvt l=20n nfin=1
Nl19 l1_s3 cmb vss vss nmos_lvt l=20n nfin=1
Nl2an l2_m1 cmb l1_n vss nmos_lvt l=20n nfin=1
Nl2ap l2_m1 cm l1_n vdd pmos_lvt l=20n nfin=1
Nl2bp l2_m2 l2_m1 vdd vdd pmos_lvt l=20n nfin=1
Nl2bn l2_m2 l2_m1 vss vss nmos_lvt l=20n nfin=1
Nl2cp l2_m3 l2_m2 vdd vdd pmos_lvt l=20n nfin=1
Nl2cn l2_m3 l2_m2 vss vss nmos_lvt l=20n nfin=1
Nl2dn l2_m1 cm l2_m3 vss nmos_lvt l=20n nfin=1
Nl2dp l2_m1 cmb l2_m3 vdd pmos_lvt l=20n nfin=1
Nl2en l2_s1 cm l2_m2 vss nmos_lvt l=20n nfin=1
Nl2ep l2_s1 cmb l2_m2 vdd pmos_lvt l=20n nfin=1
Nl2fp l2_q l2_s1 vdd vdd pmos_lvt l=20n nfin=1
Nl2fn l2_q l2_s1 vss vss nmos_lvt l=20n nfin=1
Nl2gp l2_qb l2_q vdd vdd pmos_lvt l=20n nfin=1
Nl2gn l2_qb l2_q vss vss nmos_lvt l=20n nfin=1
Nl2hn l2_s1 cmb l2_qb vss nmos_lvt l=20n nfin=1
Nl2hp l2_s1 cm l2_qb vdd pmos_lvt l=20n nfin=1
Nlop lvl_r l2_q vdd vdd pmos_lvt l=20n nfin=2
Nlon lvl_r l2_q vss vss nmos_lvt l=20n nfin=2

* search sample
* the replica flop follows the launch flop by one period through the same inverter,
* so the sampler is clocked once for each rise of lvl_r and the launch delay cancels
Nf2an f2_m1 cmb l2_q vss nmos_lvt l=20n nfin=1
Nf2ap f2_m1 cm l2_q vdd pmos_lvt l=20n nfin=1
Nf2bp f2_m2 f2_m1 vdd vdd pmos_lvt l=20n nfin=1
Nf2bn f2_m2 f2_m1 vss vss nmos_lvt l=20n nfin=1
Nf2cp f2_m3 f2_m2 vdd vdd pmos_lvt l=20n nfin=1
Nf2cn f2_m3 f2_m2 vss vss nmos_lvt l=20n nfin=1
Nf2dn f2_m1 cm f2_m3 vss nmos_lvt l=20n nfin=1
Nf2dp f2_m1 cmb f2_m3 vdd pmos_lvt l=20n nfin=1
Nf2en f2_s1 cm f2_m2 vss nmos_lvt l=20n nfin=1
Nf2ep f2_s1 cmb f2_m2 vdd pmos_lvt l=20n nfin=1
Nf2fp f2_q f2_s1 vdd vdd pmos_lvt l=20n nfin=1
Nf2fn f2_q f2_s1 vss vss nmos_lvt l=20n nfin=1
Nf2gp f2_qb f2_q vdd vdd pmos_lvt l=20n nfin=1
Nf2gn f2_qb f2_q vss vss nmos_lvt l=20n nfin=1
Nf2hn f2_s1 cmb f2_qb vss nmos_lvt l=20n nfin=1
Nf2hp f2_s1 cm f2_qb vdd pmos_lvt l=20n nfin=1
Nqop q2 f2_q vdd vdd pmos_lvt l=20n nfin=2
Nqon q2 f2_q vss vss nmos_lvt l=20n nfin=2
xq2n vss vdd q2 q2n INVx2_ASAP7_75t_R
xcs vss vdd q2n cs INVx1_ASAP7_75t_R
xds vss vdd d8n ds INVx1_ASAP7_75t_R
Ncsbp csb cs vdd vdd pmos_lvt l=20n nfin=1
Ncsbn csb cs vss vss nmos_lvt l=20n nfin=1
Nssan ss_m1 csb ds vss nmos_lvt l=20n nfin=1
Nssap ss_m1 cs ds vdd pmos_lvt l=20n nfin=1
Nssbp ss_m2 ss_m1 vdd vdd pmos_lvt l=20n nfin=1
Nssbn ss_m2 ss_m1 vss vss nmos_lvt l=20n nfin=1
Nsscp ss_m3 ss_m2 vdd vdd pmos_lvt l=20n nfin=1
Nsscn ss_m3 ss_m2 vss vss nmos_lvt l=20n nfin=1
Nssdn ss_m1 cs ss_m3 vss nmos_lvt l=20n nfin=1
Nssdp ss_m1 csb ss_m3 vdd pmos_lvt l=20n nfin=1
Nssen ss_s1 cs ss_m2 vss nmos_lvt l=20n nfin=1
Nssep ss_s1 csb ss_m2 vdd pmos_lvt l=20n nfin=1
Nssfp ss_q ss_s1 vdd vdd pmos_lvt l=20n nfin=1
Nssfn ss_q ss_s1 vss vss nmos_lvt l=20n nfin=1
Nssgp ss_qb ss_q vdd vdd pmos_lvt l=20n nfin=1
Nssgn ss_qb ss_q vss vss nmos_lvt l=20n nfin=1
Nsshn ss_s1 csb ss_qb vss nmos_lvt l=20n nfin=1
Nsshp ss_s1 cs ss_qb vdd pmos_lvt l=20n nfin=1
Nsoan so_m1 cm ss_q vss nmos_lvt l=20n nfin=1
Nsoap so_m1 cmb ss_q vdd pmos_lvt l=20n nfin=1
Nsobp so_m2 so_m1 vdd vdd pmos_lvt l=20n nfin=1
Nsobn so_m2 so_m1 vss vss nmos_lvt l=20n nfin=1
Nsocp so_m3 so_m2 vdd vdd pmos_lvt l=20n nfin=1
Nsocn so_m3 so_m2 vss vss nmos_lvt l=20n nfin=1
Nsodn so_m1 cmb so_m3 vss nmos_lvt l=20n nfin=1
Nsodp so_m1 cm so_m3 vdd pmos_lvt l=20n nfin=1
Nsoen so_s1 cmb so_m2 vss nmos_lvt l=20n nfin=1
Nsoep so_s1 cm so_m2 vdd pmos_lvt l=20n nfin=1
Nsofp sign so_s1 vdd vdd pmos_lvt l=20n nfin=1
Nsofn sign so_s1 vss vss nmos_lvt l=20n nfin=1
Nsogp so_qb sign vdd vdd pmos_lvt l=20n nfin=1
Nsogn so_qb sign vss vss nmos_lvt l=20n nfin=1
Nsohn so_s1 cm so_qb vss nmos_lvt l=20n nfin=1
Nsohp so_s1 cmb so_qb vdd pmos_lvt l=20n nfin=1

* release on the falling edge of ph0
Nt11 t1_s1 start vdd vdd pmos_lvt l=20n nfin=1
Nt12 t1_n1 cm t1_s1 vdd pmos_lvt l=20n nfin=1
Nt13 t1_n1 start vss vss nmos_lvt l=20n nfin=1
Nt14 t1_n2 cm vdd vdd pmos_lvt l=20n nfin=1
Nt15 t1_n2 t1_n1 t1_s2 vss nmos_lvt l=20n nfin=1
Nt16 t1_s2 cm vss vss nmos_lvt l=20n nfin=1
Nt17 t1_n t1_n2 vdd vdd pmos_lvt l=20n nfin=1
Nt18 t1_n t1_n2 t1_s3 vss nmos_lvt l=20n nfin=1
Nt19 t1_s3 cm vss vss nmos_lvt l=20n nfin=1
Nt2an t2_m1 cm t1_n vss nmos_lvt l=20n nfin=1
Nt2ap t2_m1 cmb t1_n vdd pmos_lvt l=20n nfin=1
Nt2bp t2_m2 t2_m1 vdd vdd pmos_lvt l=20n nfin=1
Nt2bn t2_m2 t2_m1 vss vss nmos_lvt l=20n nfin=1
Nt2cp t2_m3 t2_m2 vdd vdd pmos_lvt l=20n nfin=1
Nt2cn t2_m3 t2_m2 vss vss nmos_lvt l=20n nfin=1
Nt2dn t2_m1 cmb t2_m3 vss nmos_lvt l=20n nfin=1
Nt2dp t2_m1 cm t2_m3 vdd pmos_lvt l=20n nfin=1
Nt2en t2_s1 cmb t2_m2 vss nmos_lvt l=20n nfin=1
Nt2ep t2_s1 cm t2_m2 vdd pmos_lvt l=20n nfin=1
Nt2fp t2_q t2_s1 vdd vdd pmos_lvt l=20n nfin=1
Nt2fn t2_q t2_s1 vss vss nmos_lvt l=20n nfin=1
Nt2gp t2_qb t2_q vdd vdd pmos_lvt l=20n nfin=1
Nt2gn t2_qb t2_q vss vss nmos_lvt l=20n nfin=1
Nt2hn t2_s1 cm t2_qb vss nmos_lvt l=20n nfin=1
Nt2hp t2_s1 cmb t2_qb vdd pmos_lvt l=20n nfin=1
Nstnp start_n start vdd vdd pmos_lvt l=20n nfin=1
Nstnn start_n start vss vss nmos_lvt l=20n nfin=1
Nsr1 sr_s t2_q vdd vdd pmos_lvt l=20n nfin=2
Nsr2 start_r start_n sr_s vdd pmos_lvt l=20n nfin=2
Nsr3 start_r t2_q vss vss nmos_lvt l=20n nfin=1
Nsr4 start_r start_n vss vss nmos_lvt l=20n nfin=1

Cw_c0n c0n vss {0.15f*wire*cscale}
Cw_d3n d3n vss {0.15f*wire*cscale}
Cw_d8n d8n vss {0.15f*wire*cscale}
Cw_cm cm vss {0.15f*wire*cscale}
Cw_cmb cmb vss {0.15f*wire*cscale}
Cw_dm dm vss {0.15f*wire*cscale}
Cw_we1 we1 vss {0.15f*wire*cscale}
Cw_we2 we2 vss {0.15f*wire*cscale}
Cw_we3 we3 vss {0.15f*wire*cscale}
Cw_we4 we4 vss {0.15f*wire*cscale}
Cw_we5 we5 vss {0.15f*wire*cscale}
Cw_we6 we6 vss {0.15f*wire*cscale}
Cw_de de vss {0.15f*wire*cscale}
Cw_ce ce vss {0.15f*wire*cscale}
Cw_fe_s1 fe_s1 vss {0.15f*wire*cscale}
Cw_fe_n1 fe_n1 vss {0.15f*wire*cscale}
Cw_fe_n2 fe_n2 vss {0.15f*wire*cscale}
Cw_fe_s2 fe_s2 vss {0.15f*wire*cscale}
Cw_fe_s3 fe_s3 vss {0.15f*wire*cscale}
Cw_fe_n fe_n vss {0.15f*wire*cscale}
Cw_se_m2 se_m2 vss {0.15f*wire*cscale}
Cw_se_m3 se_m3 vss {0.15f*wire*cscale}
Cw_early_n early_n vss {0.15f*wire*cscale}
Cw_early early vss {0.15f*wire*cscale}
Cw_se_m1 se_m1 vss {0.15f*wire*cscale}
Cw_se_s1 se_s1 vss {0.15f*wire*cscale}
Cw_dl dl vss {0.15f*wire*cscale}
Cw_wl1 wl1 vss {0.15f*wire*cscale}
Cw_wl2 wl2 vss {0.15f*wire*cscale}
Cw_cl cl vss {0.15f*wire*cscale}
Cw_fl_s1 fl_s1 vss {0.15f*wire*cscale}
Cw_fl_n1 fl_n1 vss {0.15f*wire*cscale}
Cw_fl_n2 fl_n2 vss {0.15f*wire*cscale}
Cw_fl_s2 fl_s2 vss {0.15f*wire*cscale}
Cw_fl_s3 fl_s3 vss {0.15f*wire*cscale}
Cw_fl_n fl_n vss {0.15f*wire*cscale}
Cw_sl_m2 sl_m2 vss {0.15f*wire*cscale}
Cw_sl_m3 sl_m3 vss {0.15f*wire*cscale}
Cw_late_n late_n vss {0.15f*wire*cscale}
Cw_late late vss {0.15f*wire*cscale}
Cw_sl_m1 sl_m1 vss {0.15f*wire*cscale}
Cw_sl_s1 sl_s1 vss {0.15f*wire*cscale}
Cw_ve1 ve1 vss {0.15f*wire*cscale}
Cw_ve2 ve2 vss {0.15f*wire*cscale}
Cw_ve3 ve3 vss {0.15f*wire*cscale}
Cw_ve4 ve4 vss {0.15f*wire*cscale}
Cw_ve5 ve5 vss {0.15f*wire*cscale}
Cw_ve6 ve6 vss {0.15f*wire*cscale}
Cw_ve7 ve7 vss {0.15f*wire*cscale}
Cw_ve8 ve8 vss {0.15f*wire*cscale}
Cw_ve9 ve9 vss {0.15f*wire*cscale}
Cw_ve10 ve10 vss {0.15f*wire*cscale}
Cw_dve dve vss {0.15f*wire*cscale}
Cw_cve cve vss {0.15f*wire*cscale}
Cw_fve_s1 fve_s1 vss {0.15f*wire*cscale}
Cw_fve_n1 fve_n1 vss {0.15f*wire*cscale}
Cw_fve_n2 fve_n2 vss {0.15f*wire*cscale}
Cw_fve_s2 fve_s2 vss {0.15f*wire*cscale}
Cw_fve_s3 fve_s3 vss {0.15f*wire*cscale}
Cw_fve_n fve_n vss {0.15f*wire*cscale}
Cw_sve_m2 sve_m2 vss {0.15f*wire*cscale}
Cw_sve_m3 sve_m3 vss {0.15f*wire*cscale}
Cw_wide_early_n wide_early_n vss {0.15f*wire*cscale}
Cw_wide_early wide_early vss {0.15f*wire*cscale}
Cw_sve_m1 sve_m1 vss {0.15f*wire*cscale}
Cw_sve_s1 sve_s1 vss {0.15f*wire*cscale}
Cw_dvl dvl vss {0.15f*wire*cscale}
Cw_vl1 vl1 vss {0.15f*wire*cscale}
Cw_vl2 vl2 vss {0.15f*wire*cscale}
Cw_vl3 vl3 vss {0.15f*wire*cscale}
Cw_vl4 vl4 vss {0.15f*wire*cscale}
Cw_vl5 vl5 vss {0.15f*wire*cscale}
Cw_vl6 vl6 vss {0.15f*wire*cscale}
Cw_vl7 vl7 vss {0.15f*wire*cscale}
Cw_vl8 vl8 vss {0.15f*wire*cscale}
Cw_vl9 vl9 vss {0.15f*wire*cscale}
Cw_vl10 vl10 vss {0.15f*wire*cscale}
Cw_cvl cvl vss {0.15f*wire*cscale}
Cw_fvl_s1 fvl_s1 vss {0.15f*wire*cscale}
Cw_fvl_n1 fvl_n1 vss {0.15f*wire*cscale}
Cw_fvl_n2 fvl_n2 vss {0.15f*wire*cscale}
Cw_fvl_s2 fvl_s2 vss {0.15f*wire*cscale}
Cw_fvl_s3 fvl_s3 vss {0.15f*wire*cscale}
Cw_fvl_n fvl_n vss {0.15f*wire*cscale}
Cw_svl_m2 svl_m2 vss {0.15f*wire*cscale}
Cw_svl_m3 svl_m3 vss {0.15f*wire*cscale}
Cw_wide_late_n wide_late_n vss {0.15f*wire*cscale}
Cw_wide_late wide_late vss {0.15f*wire*cscale}
Cw_svl_m1 svl_m1 vss {0.15f*wire*cscale}
Cw_svl_s1 svl_s1 vss {0.15f*wire*cscale}
Cw_wi_s wi_s vss {0.15f*wire*cscale}
Cw_win_in win_in vss {0.15f*wire*cscale}
Cw_wo_s wo_s vss {0.15f*wire*cscale}
Cw_win_out win_out vss {0.15f*wire*cscale}
Cw_dh dh vss {0.15f*wire*cscale}
Cw_ch ch vss {0.15f*wire*cscale}
Cw_fh_s1 fh_s1 vss {0.15f*wire*cscale}
Cw_fh_n1 fh_n1 vss {0.15f*wire*cscale}
Cw_fh_n2 fh_n2 vss {0.15f*wire*cscale}
Cw_fh_s2 fh_s2 vss {0.15f*wire*cscale}
Cw_fh_s3 fh_s3 vss {0.15f*wire*cscale}
Cw_fh_n fh_n vss {0.15f*wire*cscale}
Cw_sh_m2 sh_m2 vss {0.15f*wire*cscale}
Cw_sh_m3 sh_m3 vss {0.15f*wire*cscale}
Cw_harm_n harm_n vss {0.15f*wire*cscale}
Cw_harm harm vss {0.15f*wire*cscale}
Cw_sh_m1 sh_m1 vss {0.15f*wire*cscale}
Cw_sh_s1 sh_s1 vss {0.15f*wire*cscale}
Cw_r1_s1 r1_s1 vss {0.15f*wire*cscale}
Cw_r1_n1 r1_n1 vss {0.15f*wire*cscale}
Cw_r1_n2 r1_n2 vss {0.15f*wire*cscale}
Cw_r1_s2 r1_s2 vss {0.15f*wire*cscale}
Cw_r1_s3 r1_s3 vss {0.15f*wire*cscale}
Cw_r1_n r1_n vss {0.15f*wire*cscale}
Cw_r2_m2 r2_m2 vss {0.15f*wire*cscale}
Cw_r2_m3 r2_m3 vss {0.15f*wire*cscale}
Cw_r2_q r2_q vss {0.15f*wire*cscale}
Cw_r2_qb r2_qb vss {0.15f*wire*cscale}
Cw_r2_m1 r2_m1 vss {0.15f*wire*cscale}
Cw_r2_s1 r2_s1 vss {0.15f*wire*cscale}
Cw_run_r run_r vss {0.15f*wire*cscale}
Cw_l1_s1 l1_s1 vss {0.15f*wire*cscale}
Cw_l1_n1 l1_n1 vss {0.15f*wire*cscale}
Cw_l1_n2 l1_n2 vss {0.15f*wire*cscale}
Cw_l1_s2 l1_s2 vss {0.15f*wire*cscale}
Cw_l1_s3 l1_s3 vss {0.15f*wire*cscale}
Cw_l1_n l1_n vss {0.15f*wire*cscale}
Cw_l2_m2 l2_m2 vss {0.15f*wire*cscale}
Cw_l2_m3 l2_m3 vss {0.15f*wire*cscale}
Cw_l2_q l2_q vss {0.15f*wire*cscale}
Cw_l2_qb l2_qb vss {0.15f*wire*cscale}
Cw_l2_m1 l2_m1 vss {0.15f*wire*cscale}
Cw_l2_s1 l2_s1 vss {0.15f*wire*cscale}
Cw_lvl_r lvl_r vss {0.15f*wire*cscale}
Cw_f2_m2 f2_m2 vss {0.15f*wire*cscale}
Cw_f2_m3 f2_m3 vss {0.15f*wire*cscale}
Cw_f2_q f2_q vss {0.15f*wire*cscale}
Cw_f2_qb f2_qb vss {0.15f*wire*cscale}
Cw_f2_m1 f2_m1 vss {0.15f*wire*cscale}
Cw_f2_s1 f2_s1 vss {0.15f*wire*cscale}
Cw_q2 q2 vss {0.15f*wire*cscale}
Cw_q2n q2n vss {0.15f*wire*cscale}
Cw_cs cs vss {0.15f*wire*cscale}
Cw_ds ds vss {0.15f*wire*cscale}
Cw_csb csb vss {0.15f*wire*cscale}
Cw_ss_m2 ss_m2 vss {0.15f*wire*cscale}
Cw_ss_m3 ss_m3 vss {0.15f*wire*cscale}
Cw_ss_q ss_q vss {0.15f*wire*cscale}
Cw_ss_qb ss_qb vss {0.15f*wire*cscale}
Cw_ss_m1 ss_m1 vss {0.15f*wire*cscale}
Cw_ss_s1 ss_s1 vss {0.15f*wire*cscale}
Cw_so_m2 so_m2 vss {0.15f*wire*cscale}
Cw_so_m3 so_m3 vss {0.15f*wire*cscale}
Cw_sign sign vss {0.15f*wire*cscale}
Cw_so_qb so_qb vss {0.15f*wire*cscale}
Cw_so_m1 so_m1 vss {0.15f*wire*cscale}
Cw_so_s1 so_s1 vss {0.15f*wire*cscale}
Cw_t1_s1 t1_s1 vss {0.15f*wire*cscale}
Cw_t1_n1 t1_n1 vss {0.15f*wire*cscale}
Cw_t1_n2 t1_n2 vss {0.15f*wire*cscale}
Cw_t1_s2 t1_s2 vss {0.15f*wire*cscale}
Cw_t1_s3 t1_s3 vss {0.15f*wire*cscale}
Cw_t1_n t1_n vss {0.15f*wire*cscale}
Cw_t2_m2 t2_m2 vss {0.15f*wire*cscale}
Cw_t2_m3 t2_m3 vss {0.15f*wire*cscale}
Cw_t2_q t2_q vss {0.15f*wire*cscale}
Cw_t2_qb t2_qb vss {0.15f*wire*cscale}
Cw_t2_m1 t2_m1 vss {0.15f*wire*cscale}
Cw_t2_s1 t2_s1 vss {0.15f*wire*cscale}
Cw_start_n start_n vss {0.15f*wire*cscale}
Cw_sr_s sr_s vss {0.15f*wire*cscale}
Cw_start_r start_r vss {0.15f*wire*cscale}
.ends
