* Constant-gm bias, band-leg bias with low-pass, control window edges

.subckt sl_bias vdd vss en fast nbias pbias nband pband vlo vhi

* enable and fast inverters
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1 $ logic only
Nenn enb en vss vss nmos_rvt l=20n nfin=1 $ logic only
Nfsp fastb fast vdd vdd pmos_rvt l=20n nfin=1 $ logic only
Nfsn fastb fast vss vss nmos_rvt l=20n nfin=1 $ logic only

* core, 5 uA a branch
Nc1 nbias pbias vdd vdd pmos_lvt l=40n nfin=8 $ 0.625 uA a fin, pbias contract
Nc2 nbias nbias vss vss nmos_lvt l=40n nfin=8 $ 0.625 uA a fin, nbias contract
Nc3 pbias pbias vdd vdd pmos_lvt l=40n nfin=8 $ matches Nc1
Nc4 pbias nbias core vss nmos_lvt l=40n nfin=32 $ four times Nc2 sets the gm ratio
Rc core vss {9.3k*rscale}

* disable
Nd1 pbias en vdd vdd pmos_rvt l=20n nfin=1 $ holds the core off
Nd2 nbias enb vss vss nmos_rvt l=20n nfin=1 $ holds the core off

* start-up leg
Ns1 kick enb vdd vdd pmos_rvt l=1u nfin=1 $ long so the running leg draws well under 1 uA
Ns2 kick nbias vss vss nmos_lvt l=40n nfin=4 $ outpulls Ns1 once the core runs
Ns3 kick enb vss vss nmos_rvt l=20n nfin=1 $ parks the kick while disabled
Ns4 pbias kick nbias vss nmos_lvt l=20n nfin=1 $ injects until nbias rises

* band-leg references, 20 uA each
Nb1 nraw pbias vdd vdd pmos_lvt l=40n nfin=32 $ four times the core branch
Nb2 nraw nraw vss vss nmos_rvt l=40n nfin=4 $ reference device of the ring's nmos legs
Nb3 praw nbias vss vss nmos_lvt l=40n nfin=32 $ four times the core branch
Nb4 praw praw vdd vdd pmos_rvt l=40n nfin=4 $ reference device of the ring's pmos legs

* band-leg low-pass
Rn nraw nband {1meg*rscale}
Cn nband vss {30p*cscale}
Rp praw pband {1meg*rscale}
Cp pband vdd {30p*cscale}

* low-pass bypass while fast
Nf1 nraw fast nband vss nmos_slvt l=20n nfin=8 $ bypass pass gate, low enough resistance to charge 30 pF within the ramp
Nf2 nraw fastb nband vdd pmos_slvt l=20n nfin=8 $ bypass pass gate, low enough resistance to charge 30 pF within the ramp
Nf3 praw fast pband vss nmos_slvt l=20n nfin=8 $ bypass pass gate, low enough resistance to charge 30 pF within the ramp
Nf4 praw fastb pband vdd pmos_slvt l=20n nfin=8 $ bypass pass gate, low enough resistance to charge 30 pF within the ramp

* window edges from one pump unit through a filter resistor replica
Nw1 vhi pbias vdd vdd pmos_lvt l=40n nfin=4 $ 2.5 uA, one pump unit
Rw vhi vlo {120k*rscale}
Rl vlo vss {81k*rscale}

.ends
