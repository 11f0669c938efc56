* Constant-gm bias, band-leg bias with low-pass, control window levels

.subckt sl_bias vdd vss en fast nbias pbias nband pband vlo vhi vtop

* enable inverter, fast buffer
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1 $ logic only
Nenn enb en vss vss nmos_rvt l=20n nfin=1 $ logic only
Nfsp fastn fast vdd vdd pmos_rvt l=20n nfin=2 $ keeps the load on fast small
Nfsn fastn fast vss vss nmos_rvt l=20n nfin=2 $ keeps the load on fast small
Nfbp fastp fastn vdd vdd pmos_rvt l=20n nfin=8 $ drives about 310 fins of switch gates
Nfbn fastp fastn vss vss nmos_rvt l=20n nfin=8 $ drives about 310 fins of switch gates
Nfcp fastb fastp vdd vdd pmos_rvt l=20n nfin=8 $ drives about 310 fins of switch gates
Nfcn fastb fastp vss vss nmos_rvt l=20n nfin=8 $ drives about 310 fins of switch gates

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
Nb1 nsrc pbias vdd vdd pmos_lvt l=40n nfin=32 $ four times the core branch
Nr1 nraw vss nsrc vdd pmos_rvt l=20n nfin=16 $ always on, matches Nq1 so the boost copies Nb1 exactly
Nb2 nraw nraw vss vss nmos_rvt l=40n nfin=4 $ reference device of the ring's nmos legs
Nb3 psrc nbias vss vss nmos_lvt l=40n nfin=32 $ four times the core branch
Nr3 praw vdd psrc vss nmos_rvt l=20n nfin=16 $ always on, matches Nq3 so the boost copies Nb3 exactly
Nb4 praw praw vdd vdd pmos_rvt l=40n nfin=4 $ reference device of the ring's pmos legs

* boost while fast, sixteen copies of each reference branch
* The copies join nraw and praw rather than nband and pband, so their off-state leakage lands on a
* low-impedance diode node and not on the 1 Mohm filter. The diodes are switched at the gate, which
* carries no current, so a copy sits at exactly the reference's current density.
Nx1 nboost pbias vdd vdd pmos_lvt l=40n nfin=512 $ sixteen times Nb1, 320 uA slews 30 pF by 0.45 V in about 40 ns
Nq1 nraw fastb nboost vdd pmos_rvt l=20n nfin=256 $ sixteen times Nr1, rvt for low leakage into nraw when off
Nx2 nraw ngate vss vss nmos_rvt l=40n nfin=64 $ sixteen times Nb2, draws about 2 nA from nraw at ss when off
Ng1 nraw fastb ngate vdd pmos_lvt l=20n nfin=2 $ closes the diode, only gate charge flows
Ng2 ngate fastb vss vss nmos_rvt l=20n nfin=2 $ holds the copy off
Nx3 pboost nbias vss vss nmos_lvt l=40n nfin=512 $ sixteen times Nb3
Nq3 praw fastp pboost vss nmos_rvt l=20n nfin=256 $ sixteen times Nr3, rvt for low leakage into praw when off
Nx4 praw pgate vdd vdd pmos_rvt l=40n nfin=64 $ sixteen times Nb4, leaks about 5 nA into praw at ss when off
Ng3 praw fastp pgate vss nmos_lvt l=20n nfin=2 $ closes the diode, only gate charge flows
Ng4 pgate fastp vdd vdd pmos_rvt l=20n nfin=2 $ holds the copy off

* band-leg low-pass
Rn nraw nband {1meg*rscale}
Cn nband vss {30p*cscale}
Rp praw pband {1meg*rscale}
Cp pband vdd {30p*cscale}

* low-pass bypass while fast
Nf1 nraw fastp nband vss nmos_slvt l=20n nfin=24 $ bypass pass gate, a few hundred ohms so the boost reaches the 30 pF
Nf2 nraw fastb nband vdd pmos_slvt l=20n nfin=24 $ bypass pass gate, a few hundred ohms so the boost reaches the 30 pF
Nf3 praw fastp pband vss nmos_slvt l=20n nfin=24 $ bypass pass gate, a few hundred ohms so the boost reaches the 30 pF
Nf4 praw fastb pband vdd pmos_slvt l=20n nfin=24 $ bypass pass gate, a few hundred ohms so the boost reaches the 30 pF

* window lower edge and gain-span level from one pump unit through a filter resistor replica
Nw1 vhi pbias vdd vdd pmos_lvt l=40n nfin=4 $ 2.5 uA, one pump unit
Rw vhi vlo {80k*rscale} $ 20 times the filter resistor: vhi 0.17 to 0.24 V over vlo, only 5 mV under vtop at ss (preset bench)
Rl vlo vss {81k*rscale}

* window upper edge from a replica of the pump's UP stack
* The output stack has one fin more than its reference, and the sink takes the feed current plus about
* half a fin. vtop therefore settles where the stack's current has fallen by about 3.5 %, which leaves
* the pump's UP/DN mismatch near 5 % there. The density matches the pump at code 37.
Nt1 tg nbias vss vss nmos_lvt l=40n nfin=15 $ feed, as fifteen DAC fins
Nt2 tx tg vdd vdd pmos_slvt l=40n nfin=14 $ reference lower device at the pump's code-37 density
Nt3 tg tg tx vdd pmos_slvt l=20n nfin=28 $ twice the lower device, as in the pump
Nt4 ty tg vdd vdd pmos_slvt l=40n nfin=15 $ output lower device, one fin over the reference
Nt5 tu tg ty vdd pmos_slvt l=20n nfin=30 $ output upper device, ratio of the pump's stack
Nt6 vtop vss tu vdd pmos_slvt l=20n nfin=4 $ UP switch replica, always on
Nt7 vtop nbias vss vss nmos_lvt l=40n nfin=15 $ sink, equal to the feed
Nt8 vtop nbias ts vss nmos_lvt l=40n nfin=1 $ two-high stack adds about half a fin to the sink
Nt9 ts nbias vss vss nmos_lvt l=40n nfin=1 $ two-high stack adds about half a fin to the sink

* wire loads of internal nets
Cw_enb enb vss {0.15f*wscale}
Cw_fastn fastn vss {0.15f*wscale}
Cw_fastp fastp vss {0.15f*wscale}
Cw_fastb fastb vss {0.15f*wscale}
Cw_core core vss {0.15f*wscale}
Cw_kick kick vss {0.15f*wscale}
Cw_nsrc nsrc vss {0.15f*wscale}
Cw_nraw nraw vss {0.15f*wscale}
Cw_psrc psrc vss {0.15f*wscale}
Cw_praw praw vss {0.15f*wscale}
Cw_nboost nboost vss {0.15f*wscale}
Cw_ngate ngate vss {0.15f*wscale}
Cw_pboost pboost vss {0.15f*wscale}
Cw_pgate pgate vss {0.15f*wscale}
Cw_tg tg vss {0.15f*wscale}
Cw_tx tx vss {0.15f*wscale}
Cw_ty ty vss {0.15f*wscale}
Cw_tu tu vss {0.15f*wscale}
Cw_ts ts vss {0.15f*wscale}

.ends
