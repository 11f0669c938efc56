* Flat band-leg and pump bias, band-leg low-pass, control window levels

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

* constant-gm core, 5 uA a branch, biasing only the reference's amplifier
Nc1 ncore pcore vdd vdd pmos_lvt l=40n nfin=8 $ 0.625 uA a fin
Nc2 ncore ncore vss vss nmos_lvt l=40n nfin=8 $ 0.625 uA a fin
Nc3 pcore pcore vdd vdd pmos_lvt l=40n nfin=8 $ matches Nc1
Nc4 pcore ncore core vss nmos_lvt l=40n nfin=32 $ four times Nc2 sets the gm ratio
Rc core vss {9.3k*rscale}

* disable
Nd1 pcore en vdd vdd pmos_rvt l=20n nfin=1 $ holds the core off
Nd2 ncore enb vss vss nmos_rvt l=20n nfin=1 $ holds the core off

* start-up leg
Ns1 kick enb vdd vdd pmos_rvt l=1u nfin=1 $ long so the running leg draws well under 1 uA
Ns2 kick ncore vss vss nmos_lvt l=40n nfin=4 $ outpulls Ns1 once the core runs
Ns3 kick enb vss vss nmos_rvt l=20n nfin=1 $ parks the kick while disabled
Ns4 pcore kick ncore vss nmos_lvt l=20n nfin=1 $ injects until ncore rises

* flat reference, about vdd/R with a diode's slope
* vr sits 0.4 of the way from a diode to vdd, so the current rises about 0.8 % per % of supply, and
* the diode's fall with temperature cancels most of the ring's own rise at a fixed leg current.
Nds rtop enb vdd vdd pmos_rvt l=20n nfin=4 $ cuts the divider when disabled, under 1 mV drop
Rd1 rtop vr {360k*rscale}
Rd2 vr vb {240k*rscale}
Nbd vb vb vss vss nmos_lvt l=40n nfin=1 $ sets the temperature slope
Na1 atail ncore vss vss nmos_lvt l=40n nfin=4 $ 2.5 uA tail from the core, which carries nothing of the pump
Na2 amir rv atail vss nmos_slvt l=40n nfin=2
Na3 vgp vr atail vss nmos_slvt l=40n nfin=2
Na4 amir amir vdd vdd pmos_lvt l=40n nfin=2
Na5 vgp amir vdd vdd pmos_lvt l=40n nfin=2
Cv vgp vdd {0.3p*cscale} $ 1 pF slewed too slowly during the supply ramp
Nv1 rv vgp vdd vdd pmos_lvt l=40n nfin=12 $ vr/Rv at about 0.63 uA a fin
Rv rv vss {58k*rscale}
Nv3 vgn vgp vdd vdd pmos_lvt l=40n nfin=8
Nv4 vgn vgn vss vss nmos_lvt l=40n nfin=8 $ nmos gate for the pmos legs

* pump bias, a copy branch of its own on the flat reference
* nbias and pbias keep the core's density of 0.625 uA a fin, so the pump and the window replicas see
* the same gate voltages as before at tt while their current no longer follows the constant-gm law.
Ncn nbias vgp vdd vdd pmos_lvt l=40n nfin=8 $ 5 uA copy
Nco nbias nbias vss vss nmos_lvt l=40n nfin=8 $ nbias contract
Ncq pbias vgn vss vss nmos_lvt l=40n nfin=8 $ 5 uA copy
Ncp pbias pbias vdd vdd pmos_lvt l=40n nfin=8 $ pbias contract

* disable
Nd3 vgp en vdd vdd pmos_rvt l=20n nfin=1 $ holds the reference off
Nd4 vgn enb vss vss nmos_rvt l=20n nfin=1 $ holds the reference off
Nd5 pbias en vdd vdd pmos_rvt l=20n nfin=1 $ holds the pump off
Nd6 nbias enb vss vss nmos_rvt l=20n nfin=1 $ holds the pump off
Nd7 nraw enb vss vss nmos_rvt l=20n nfin=1 $ defines the idle diode nodes, leaks into nraw not nband
Nd8 praw en vdd vdd pmos_rvt l=20n nfin=1 $ defines the idle diode nodes, leaks into praw not pband
Nd9 tg en vdd vdd pmos_rvt l=20n nfin=1 $ holds the vtop replica off
Nd10 vtop enb vss vss nmos_rvt l=20n nfin=1 $ defines vtop while disabled

* band-leg references, 20 uA each
Nb1 nsrc vgp vdd vdd pmos_lvt l=40n nfin=32 $ 20 uA
Nr1 nraw vss nsrc vdd pmos_rvt l=20n nfin=16 $ always on, matches Nq1 so the boost copies Nb1 exactly
Nb2 nraw nraw vss vss nmos_rvt l=40n nfin=4 $ reference device of the ring's nmos legs
Nb3 psrc vgn vss vss nmos_lvt l=40n nfin=32 $ 20 uA
Nr3 praw vdd psrc vss nmos_rvt l=20n nfin=16 $ always on, matches Nq3 so the boost copies Nb3 exactly
Nb4 praw praw vdd vdd pmos_rvt l=40n nfin=4 $ reference device of the ring's pmos legs

* boost while fast, sixteen copies of each reference branch
* The copies join nraw and praw rather than nband and pband, so their off-state leakage lands on a
* low-impedance diode node and not on the 1 Mohm filter. The diodes are switched at the gate, which
* carries no current, so a copy sits at exactly the reference's current density.
Nx1 nboost vgp vdd vdd pmos_lvt l=40n nfin=512 $ sixteen times Nb1, 320 uA slews 30 pF by 0.45 V in about 40 ns
Nq1 nraw fastb nboost vdd pmos_rvt l=20n nfin=256 $ sixteen times Nr1, rvt for low leakage into nraw when off
Nx2 nraw ngate vss vss nmos_rvt l=40n nfin=64 $ sixteen times Nb2, draws about 2 nA from nraw at ss when off
Ng1 nraw fastb ngate vdd pmos_lvt l=20n nfin=2 $ closes the diode, only gate charge flows
Ng2 ngate fastb vss vss nmos_rvt l=20n nfin=2 $ holds the copy off
Nx3 pboost vgn vss vss nmos_lvt l=40n nfin=512 $ sixteen times Nb3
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
Rw vhi vlo {80k*rscale} $ 20 times the filter resistor
Rl vlo vss {76k*rscale} $ vlo just inside the control window at ss, where the pump's matched window reaches lower

* window upper edge from a replica of the pump's UP stack
* The output stack has one fin more than its reference, and the sink takes the feed current plus about
* a quarter fin. vtop therefore settles where the stack's current has fallen by about 5 %, near the top
* of the pump's matched window. The density matches the pump at code 37.
Nt1 tg nbias vss vss nmos_lvt l=40n nfin=15 $ feed, as fifteen DAC fins
Nt2 tx tg vdd vdd pmos_slvt l=40n nfin=14 $ reference lower device at the pump's code-37 density
Nt3 tg tg tx vdd pmos_slvt l=20n nfin=28 $ twice the lower device, as in the pump
Nt4 ty tg vdd vdd pmos_slvt l=40n nfin=15 $ output lower device, one fin over the reference
Nt5 tu tg ty vdd pmos_slvt l=20n nfin=30 $ output upper device, ratio of the pump's stack
Nt6 vtop vss tu vdd pmos_slvt l=20n nfin=4 $ UP switch replica, always on
Nt7 vtop nbias vss vss nmos_lvt l=40n nfin=15 $ sink, equal to the feed
Nt8 vtop nbias ts vss nmos_lvt l=40n nfin=1 $ four-high stack adds about a quarter fin to the sink
Nt9 ts nbias ts2 vss nmos_lvt l=40n nfin=1
Nt10 ts2 nbias ts3 vss nmos_lvt l=40n nfin=1
Nt11 ts3 nbias vss vss nmos_lvt l=40n nfin=1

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
Cw_ts2 ts2 vss {0.15f*wscale}
Cw_ts3 ts3 vss {0.15f*wscale}
Cw_ncore ncore vss {0.15f*wscale}
Cw_pcore pcore vss {0.15f*wscale}
Cw_rtop rtop vss {0.15f*wscale}
Cw_vr vr vss {0.15f*wscale}
Cw_vb vb vss {0.15f*wscale}
Cw_atail atail vss {0.15f*wscale}
Cw_amir amir vss {0.15f*wscale}
Cw_vgp vgp vss {0.15f*wscale}
Cw_rv rv vss {0.15f*wscale}
Cw_vgn vgn vss {0.15f*wscale}

.ends
