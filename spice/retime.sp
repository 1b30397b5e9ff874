.subckt retime ph0 ph3 ph8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss

* input buffers
xin0 ph0 c0n vdd vss retime_inv_x2
xin3 ph3 d3n vdd vss retime_inv_x2
xin8 ph8 d8n vdd vss retime_inv_x2

* flop clock, and its twin on the data side
Ncmp cm c0n vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: eleven static flops, two tspc stages and cmb, about 59 gate fins
Ncmn cm c0n vss vss nmos_lvt l=20n nfin=3 $ 3 fins against the 4-fin pmos: equal rise and fall on cm
Ncmbp cmb cm vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: eleven static flops and the start tspc stage, about 48 gate fins
Ncmbn cmb cm vss vss nmos_lvt l=20n nfin=3 $ 3 fins: cmb crosses cm near mid-swing
Ndmp dm d8n vdd vdd pmos_lvt l=20n nfin=4 $ copy of ncmp on d8n, so c0n and d8n carry the same load
Ndmn dm d8n vss vss nmos_lvt l=20n nfin=3 $ copy of ncmn on d8n
Cw_cm cm vss {0.15f*wire*cscale}
Cw_cmb cmb vss {0.15f*wire*cscale}
Cw_dm dm vss {0.15f*wire*cscale}

* twin on d8n of harm's clock inverter on c0n
xdx d8n dx vdd vss retime_inv_x1

* narrow window, early edge
* Six extra stages make the sampler see ph8 late, which puts the edge before the lock point.
xwe1 d8n we1 vdd vss retime_inv
xwe2 we1 we2 vdd vss retime_inv
xwe3 we2 we3 vdd vss retime_inv
xwe4 we3 we4 vdd vss retime_inv
xwe5 we4 we5 vdd vss retime_inv
xwe6 we5 we6 vdd vss retime_inv
xde we6 de vdd vss retime_inv_x1
xce c0n ce vdd vss retime_inv_x1
xfe de ce fe_n vdd vss retime_tspc
xse fe_n cmb cm early_n early vdd vss retime_flop

* narrow window, late edge
xdl d8n dl vdd vss retime_inv_x1
xwl1 c0n wl1 vdd vss retime_lag24
xwl2 wl1 wl2 vdd vss retime_lag24
xcl wl2 cl vdd vss retime_inv_x1
xfl dl cl fl_n vdd vss retime_tspc
xsl fl_n cmb cm late_n late vdd vss retime_flop

* wide window, early edge
xve1 d8n ve1 vdd vss retime_lag28
xve2 ve1 ve2 vdd vss retime_lag28
xve3 ve2 ve3 vdd vss retime_lag28
xve4 ve3 ve4 vdd vss retime_lag28
xve5 ve4 ve5 vdd vss retime_lag28
xve6 ve5 ve6 vdd vss retime_lag28
xve7 ve6 ve7 vdd vss retime_lag28
xve8 ve7 ve8 vdd vss retime_lag28
xve9 ve8 ve9 vdd vss retime_lag28
xve10 ve9 ve10 vdd vss retime_lag28
xdve ve10 dve vdd vss retime_inv_x1
xcve c0n cve vdd vss retime_inv_x1
xfve dve cve fve_n vdd vss retime_tspc
xsve fve_n cmb cm wide_early_n wide_early vdd vss retime_flop

* wide window, late edge
xdvl d8n dvl vdd vss retime_inv_x1
xvl1 c0n vl1 vdd vss retime_lag28
xvl2 vl1 vl2 vdd vss retime_lag28
xvl3 vl2 vl3 vdd vss retime_lag28
xvl4 vl3 vl4 vdd vss retime_lag28
xvl5 vl4 vl5 vdd vss retime_lag28
xvl6 vl5 vl6 vdd vss retime_lag28
xvl7 vl6 vl7 vdd vss retime_lag28
xvl8 vl7 vl8 vdd vss retime_lag28
xvl9 vl8 vl9 vdd vss retime_lag28
xvl10 vl9 vl10 vdd vss retime_lag28
xcvl vl10 cvl vdd vss retime_inv_x1
xfvl dvl cvl fvl_n vdd vss retime_tspc
xsvl fvl_n cmb cm wide_late_n wide_late vdd vss retime_flop

* window flags
Nwi1 wi_s early vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: win_in goes to a synchroniser, so speed is not needed
Nwi2 win_in late_n wi_s vdd pmos_lvt l=20n nfin=1 $ 1 fin: series partner of nwi1
Nwi3 win_in early vss vss nmos_lvt l=20n nfin=1 $ 1 fin: pull-down into one INVx1 pin
Nwi4 win_in late_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: second pull-down of the nor
Nwo1 win_out wide_early_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: pull-up of the nand, settles long before the synchroniser reads it
Nwo2 win_out wide_late vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: second pull-up of the nand
Nwo3 win_out wide_early_n wo_s vss nmos_lvt l=20n nfin=1 $ 1 fin: series pull-down, win_out is not timed
Nwo4 wo_s wide_late vss vss nmos_lvt l=20n nfin=1 $ 1 fin: series partner of nwo3
Cw_wi_s wi_s vss {0.15f*wire*cscale}
Cw_win_in win_in vss {0.15f*wire*cscale}
Cw_wo_s wo_s vss {0.15f*wire*cscale}
Cw_win_out win_out vss {0.15f*wire*cscale}

* harmonic check, ph3 sampled at ph0
xdh d3n dh vdd vss retime_inv_x1
xch c0n ch vdd vss retime_inv_x1
xfh dh ch fh_n vdd vss retime_tspc
xsh fh_n cmb cm harm_n harm vdd vss retime_flop

* run and lvl to ph0 falling edges
* The first stage samples on the ph0 rising edge and the second on the falling edge, so run_r
* and lvl_r change about 50 ps after a ph0 falling edge at tt, while ph0 is low, as dl_gate needs.
xr1 run cm r1_n vdd vss retime_tspc
xr2 r1_n cmb cm r2_q r2_qb vdd vss retime_flop
Nrop run_r r2_q vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the run inputs of dl_gate
Nron run_r r2_q vss vss nmos_lvt l=20n nfin=2 $ 2 fins: run_r falls as fast as it rises
xl1 lvl cm l1_n vdd vss retime_tspc
xl2 l1_n cmb cm l2_q l2_qb vdd vss retime_flop
Nlop lvl_r l2_q vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: arms stage 1 through dl_gate
Nlon lvl_r l2_q vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same as nron, so run_r and lvl_r align
Cw_run_r run_r vss {0.15f*wire*cscale}
Cw_lvl_r lvl_r vss {0.15f*wire*cscale}

* search sample window
* The race leaves on the first ph0 rising edge after lvl_r rises. l2_q delayed by one and by two
* falling edges opens the window on the falling edge after that launch and closes it a period
* later, so it holds only the ph0 rising edge a period after the launch and never moves while
* ph0 is high.
xw1 l2_q cmb cm w1_q w1_qb vdd vss retime_flop
xw2 w1_q cmb cm w2_q w2_qb vdd vss retime_flop
Nwnp1 wn w1_qb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: wn has until the next ph0 rise to settle
Nwnp2 wn w2_q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: second pull-up of the nand
Nwnn1 wn w1_qb wn_s vss nmos_lvt l=20n nfin=1 $ 1 fin: series pull-down, wn drives two gates
Nwnn2 wn_s w2_q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: series partner of nwnn1
Cw_wn_s wn_s vss {0.15f*wire*cscale}
Cw_wn wn vss {0.15f*wire*cscale}

* search sample
* Clock and data pass the same input inverter and the same nor, the data's nor with its second
* input held low. Two inverters then delay the clock by about the flop's setup, so sign is 1 when
* ph8 rises before the window's ph0 edge. The slave kicks the master as it opens, which puts the
* flip point after a sign of 1 later than after a 0, by about 2 ps at tt and 3 ps at ss.
xcs c0n wn cs vdd vss retime_nor2
xds d8n vss ds vdd vss retime_nor2
xcd1 cs csn vdd vss retime_inv3
xcd2 csn csd vdd vss retime_inv3
xcsb csd csb vdd vss retime_inv
xss ds csd csb ss_q ss_qb vdd vss retime_flop
xso ss_q cmb cm sign so_qb vdd vss retime_flop

* release on the rising edge of ph0
* start_r rises about 50 ps after a ph0 rising edge, so the first comparison takes the ph8 edge
* launched with that edge for any line delay longer than the release. The pfd's ref flop arms only
* when ref falls, so the edge already high at the release does not fire it.
xt1 start cmb t1_n vdd vss retime_tspc
xt2 t1_n cm cmb t2_q t2_qb vdd vss retime_flop
xstn start start_n vdd vss retime_inv
Nsr1 sr_s t2_q vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the series pull-up of start_r matches one nmos
Nsr2 start_r start_n sr_s vdd pmos_lvt l=20n nfin=2 $ 2 fins: series partner of nsr1
Nsr3 start_r t2_q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: start_r falls at once when start drops
Nsr4 start_r start_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: second pull-down of the nor
Cw_sr_s sr_s vss {0.15f*wire*cscale}
Cw_start_r start_r vss {0.15f*wire*cscale}
.ends retime

* TSPC first stage, qb the inverse of d at the rising edge of ck
* Its output is dynamic and dips at each clock edge while it holds a 1, so only a static flop reads it.
.subckt retime_tspc d ck qb vdd vss
N1 s1 d vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: data pin, the least load on the window buffers
N2 n1 ck s1 vdd pmos_lvt l=20n nfin=1 $ 1 fin: only charges n1 while ck is low
N3 n1 d vss vss nmos_lvt l=20n nfin=1 $ 1 fin: n1 has one gate to discharge
N4 n2 ck vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge of n2 in the low half of ck
N5 n2 n1 s2 vss nmos_lvt l=20n nfin=1 $ 1 fin: evaluate, sets the sampling instant with n6
N6 s2 ck vss vss nmos_lvt l=20n nfin=1 $ 1 fin: clocked foot, the same as in the tspc of every window edge
N7 qb n2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: qb drives one static master
N8 qb n2 s3 vss nmos_lvt l=20n nfin=1 $ 1 fin: output pull-down, in series with n9
N9 s3 ck vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds qb while ck is low
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_n1 n1 vss {0.15f*wire*cscale}
Cw_n2 n2 vss {0.15f*wire*cscale}
Cw_s2 s2 vss {0.15f*wire*cscale}
Cw_s3 s3 vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
.ends retime_tspc

* static master-slave flop, q follows d at the rising edge of ck
.subckt retime_flop d ck ckb q qb vdd vss

* master, open while ck is low
Nan m1 ckb d vss nmos_lvt l=20n nfin=1 $ 1 fin: input pass gate, one tspc output drives it
Nap m1 ck d vdd pmos_lvt l=20n nfin=1 $ 1 fin: pmos half of the input pass gate
Nbp m2 m1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: m2 drives the keeper and the slave gate
Nbn m2 m1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: equal to nbp, for a symmetric trip point
Ncp m3 m2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper inverter, loads m2 lightly
Ncn m3 m2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper inverter pull-down
Ndn m1 ck m3 vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper gate, closed only while the input gate is open
Ndp m1 ckb m3 vdd pmos_lvt l=20n nfin=1 $ 1 fin: pmos half of the keeper gate

* slave, open while ck is high
Nen s1 ck m2 vss nmos_lvt l=20n nfin=1 $ 1 fin: slave pass gate, drives one inverter
Nep s1 ckb m2 vdd pmos_lvt l=20n nfin=1 $ 1 fin: pmos half of the slave gate
Nfp q s1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: q drives at most two gates of the next stage
Nfn q s1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: q pull-down
Ngp qb q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: qb feeds the keeper gate and at most two gates more
Ngn qb q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: qb pull-down
Nhn s1 ckb qb vss nmos_lvt l=20n nfin=1 $ 1 fin: slave keeper gate, closed while the slave gate is open
Nhp s1 ck qb vdd pmos_lvt l=20n nfin=1 $ 1 fin: pmos half of the slave keeper gate
Cw_m1 m1 vss {0.15f*wire*cscale}
Cw_m2 m2 vss {0.15f*wire*cscale}
Cw_m3 m3 vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
.ends retime_flop

* The kit-size inverters carry their input pins' extracted capacitance from the kit netlist,
* which does not scale with cscale.
.subckt retime_inv_x2 a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: ph0, ph3 and ph8 load their buffers like every other tap
Nn y a vss vss nmos_rvt l=20n nfin=6 $ INVx2 size, the same as np
Cpin a vss 0.230f $ INVx2 input wiring to ground
Cmiller a y 0.146f $ INVx2 input wiring to the output
Cw_y y vss {0.15f*wire*cscale}
.ends retime_inv_x2

.subckt retime_inv_x1 a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size: every sampler's clock and data buffer, at which the edges were set
Nn y a vss vss nmos_rvt l=20n nfin=3 $ INVx1 size, the same as np
Cpin a vss 0.130f $ INVx1 input wiring to ground
Cmiller a y 0.080f $ INVx1 input wiring to the output
Cw_y y vss {0.15f*wire*cscale}
.ends retime_inv_x1

* nor2 with the switching input a next to the output and the held input b next to the supply
.subckt retime_nor2 a b y vdd vss
Npb s b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: on through every sampled edge, so s sits at vdd
Npa y a s vdd pmos_lvt l=20n nfin=4 $ 4 fins: in series with npb, as strong as the 2-fin pull-down
Nna y a vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as strong as the series pull-up
Nnb y b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: holds y low while b is high, cs while the window is shut
Cw_s s vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
.ends retime_nor2

.subckt retime_inv3 a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: two in a row delay the sign sampler's clock by its setup at every corner
Nn y a vss vss nmos_lvt l=20n nfin=3 $ 3 fins, equal to np
Cw_y y vss {0.15f*wire*cscale}
.ends retime_inv3

.subckt retime_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives one or two gates, six in a row set the narrow early edge
Nn y a vss vss nmos_lvt l=20n nfin=1 $ 1 fin, equal to np
Cw_y y vss {0.15f*wire*cscale}
.ends retime_inv

* delay stages of the window edges
.subckt retime_lag24 a y vdd vss
Np y a vdd vdd pmos_lvt l=24n nfin=1 $ 24 nm: two of these put the narrow late edge at +22.5 ps at tt
Nn y a vss vss nmos_lvt l=24n nfin=1 $ 24 nm, the same as np
Cw_y y vss {0.15f*wire*cscale}
.ends retime_lag24

.subckt retime_lag28 a y vdd vss
Np y a vdd vdd pmos_lvt l=28n nfin=1 $ 28 nm: ten of these set each wide edge (-58.5 and +70.5 ps at tt)
Nn y a vss vss nmos_lvt l=28n nfin=1 $ 28 nm, the same as np
Cw_y y vss {0.15f*wire*cscale}
.ends retime_lag28
