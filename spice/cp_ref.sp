.subckt cp_ref refd vref en iref vdd vss
* non-overlapping phases from refd
Ni1 refdb refd vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Npi1 refdb refd vdd vdd pmos_lvt l=20n nfin=1 $ minimum logic
Ni2 refdd refdb vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Npi2 refdd refdb vdd vdd pmos_lvt l=20n nfin=1 $ minimum logic
Ni3 refdbd refdd vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Npi3 refdbd refdd vdd vdd pmos_lvt l=20n nfin=1 $ minimum logic

* phi1 = nor(refdb, refdbd), phi2 = nor(refd, refdd)
N1a phi1 refdb vss vss nmos_lvt l=20n nfin=1 $ minimum logic
N1b phi1 refdbd vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Np1a p1m refdb vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Np1b phi1 refdbd p1m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
N2a phi2 refd vss vss nmos_lvt l=20n nfin=1 $ minimum logic
N2b phi2 refdd vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Np2a p2m refd vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Np2b phi2 refdd p2m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Ni4 phi1b phi1 vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Npi4 phi1b phi1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum logic

* switched capacitor
Ntop top phi1 x vss nmos_slvt l=20n nfin=12 $ 12 fins: cref settles inside phi1 at ss and 1200 mhz
Nptop top phi1b x vdd pmos_slvt l=20n nfin=12 $ 12 fins: cref settles inside phi1 at ss and 1200 mhz
Ndis top phi2 vss vss nmos_lvt l=20n nfin=6 $ 6 fins: empties cref inside phi2 at ss and 1200 mhz
Cref top vss {41.7f*cscale} $ 41.7f: with the core at 1.1 iref, g of 0.25 to 0.6 on the measured delay tables at every corner
Cx x vss {200f*cscale} $ 200f: ripple on x near 0.06 v, servo still settles in 16 cycles

* servo holds x at vref
Nen foot en vss vss nmos_lvt l=20n nfin=4 $ off while disabled, carries both tails
Nta sa vref foot vss nmos_lvt l=20n nfin=2 $ split tail, about 8 ua
Ntb sb vref foot vss nmos_lvt l=20n nfin=2 $ split tail, about 8 ua
Na da x sa vss nmos_slvt l=20n nfin=2 $ slvt: headroom at vdd/2 common mode
Nb vg vref sb vss nmos_slvt l=20n nfin=2 $ matches na
Rdeg sa sb {10k*rscale} $ 10k: 40k left an offset of x that moved iref 2% between 600 and 1200 mhz
Npla da da vdd vdd pmos_lvt l=40n nfin=4 $ 40n: less offset from the vds step between da and vg
Nplb vg da vdd vdd pmos_lvt l=40n nfin=4 $ matches npla
Npoff vg en vdd vdd pmos_lvt l=20n nfin=1 $ holds the source off while disabled

* zero near the pole at x
Rz vg vgz {18k*rscale} $ 18k with cg: compensation zero of the servo
Cg vgz vdd {120f*cscale} $ 120f: dominant pole of the servo

* source into x and its copy
Np1 p1d vg vdd vdd pmos_lvt l=40n nfin=50 $ 50 fins: vg near 0.45 v at ss and 1200 mhz, clear of the bottom
Nc1 x vref p1d vdd pmos_slvt l=20n nfin=8 $ cascode: np1 and np2 see the same vds whatever x and iref are
Np2 p2d vg vdd vdd pmos_lvt l=40n nfin=48 $ two fins short of np1 for the charge that the top plate's parasitic and the sampled level add
Nc2 diode vref p2d vdd pmos_slvt l=20n nfin=8 $ matches nc1
Nd diode diode vss vss nmos_lvt l=40n nfin=8 $ master of every bias copy
Cir diode vss {100f*cscale} $ 100f: with 20f the ripple on the diode put 2% on iup at the top of the window

* ripple filter between the diode and the bias copies
Rf1 diode filter {10k*rscale} $ 10k with cf1: the servo's ripple at fref put the pulse current near 20% under icp
Cf1 filter vss {50f*cscale} $ first section
Rf2 filter iref {10k*rscale} $ second section, no dc current through either resistor
Cf2 iref vss {50f*cscale} $ second section

Cw_refdb refdb vss {0.15f*wire*cscale}
Cw_refdd refdd vss {0.15f*wire*cscale}
Cw_refdbd refdbd vss {0.15f*wire*cscale}
Cw_phi1 phi1 vss {0.15f*wire*cscale}
Cw_phi2 phi2 vss {0.15f*wire*cscale}
Cw_phi1b phi1b vss {0.15f*wire*cscale}
Cw_p1m p1m vss {0.15f*wire*cscale}
Cw_p2m p2m vss {0.15f*wire*cscale}
Cw_top top vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_foot foot vss {0.15f*wire*cscale}
Cw_sa sa vss {0.15f*wire*cscale}
Cw_sb sb vss {0.15f*wire*cscale}
Cw_da da vss {0.15f*wire*cscale}
Cw_vg vg vss {0.15f*wire*cscale}
Cw_vgz vgz vss {0.15f*wire*cscale}
Cw_diode diode vss {0.15f*wire*cscale}
Cw_filter filter vss {0.15f*wire*cscale}
Cw_iref iref vss {0.15f*wire*cscale}
Cw_p1d p1d vss {0.15f*wire*cscale}
Cw_p2d p2d vss {0.15f*wire*cscale}
.ends
