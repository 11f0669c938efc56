* Bang-bang sampler of the feedback clock against the reference
.subckt sl_bbs vdd vss ck d q

* sense amplifier
* The pair compares d with ck itself, not with a mid-rail level. Both come from copies of the same
* buffer, so the two gates carry the same waveform when the edges meet, and the latch balances at zero
* error at every corner. Against a fixed level the latch's own aperture delay would move the zero.
Ntail tail ck vss vss nmos_lvt l=20n nfin=4 $ low threshold, so it conducts early in the rising edge
Nd dside d tail vss nmos_lvt l=20n nfin=4 $ input pair, four fins each for matching
Nck cside ck tail vss nmos_lvt l=20n nfin=4 $ input pair, four fins each for matching
Nkd leadb lagb dside vss nmos_rvt l=20n nfin=4 $ four fins, as its mismatch counts about as much as the pair's
Nkc lagb leadb cside vss nmos_rvt l=20n nfin=4 $ four fins, as its mismatch counts about as much as the pair's
Nld leadb lagb vdd vdd pmos_rvt l=20n nfin=2 $ restores the losing side
Nlc lagb leadb vdd vdd pmos_rvt l=20n nfin=2 $ restores the losing side
Ctail tail vss {0.15f*wscale}
Cdside dside vss {0.15f*wscale}
Ccside cside vss {0.15f*wscale}
Cleadb leadb vss {0.15f*wscale}
Clagb lagb vss {0.15f*wscale}

* precharge while ck is low
* dside and cside are only shorted together, not pulled to vdd, so the latch starts to regenerate while
* the edges are still rising. Pulling them to vdd made the pair's mismatch count for more.
Nprd leadb ck vdd vdd pmos_rvt l=20n nfin=1 $ one fin, so it barely fights the tail early in the edge
Nprc lagb ck vdd vdd pmos_rvt l=20n nfin=1 $ one fin, so it barely fights the tail early in the edge
Neq dside ck cside vdd pmos_rvt l=20n nfin=1 $ one fin, so it barely fights the tail early in the edge

* load on d to match ck
* ck also drives the tail and the precharge gates, whose drains fall as the latch fires and kick the
* pin. A small inverter here gives d the same kick, so the two edges keep the same shape.
Nmdn dummy d vss vss nmos_lvt l=20n nfin=2 $ with Nmgn, copies the tail's four fins
Nmdp dummy d vdd vdd pmos_rvt l=20n nfin=1 $ with Nmgp, copies the three precharge fins
Nmgn vss d vss vss nmos_lvt l=20n nfin=2 $ with Nmdn, copies the tail's four fins
Nmgp vdd d vdd vdd pmos_rvt l=20n nfin=2 $ with Nmdp, copies the three precharge fins
Cdummy dummy vss {0.15f*wscale}

* output buffers
* Both latch outputs see one inverter input whatever the bit held below, so the bit held does not lean
* the decision.
Nbdp lead leadb vdd vdd pmos_rvt l=20n nfin=1 $ one fin, the same load on both latch outputs
Nbdn lead leadb vss vss nmos_lvt l=20n nfin=1 $ low threshold, so the losing side's dip sets nothing
Nbcp lag lagb vdd vdd pmos_rvt l=20n nfin=1 $ one fin, the same load on both latch outputs
Nbcn lag lagb vss vss nmos_lvt l=20n nfin=1 $ low threshold, so the losing side's dip sets nothing
Clead lead vss {0.15f*wscale}
Clag lag vss {0.15f*wscale}

* set-reset latch of two nor gates, holding the bit while ck is low
Nsp1 bitstack lag vdd vdd pmos_rvt l=20n nfin=1 $ minimum, it only holds the bit
Nsp2 bit bitn bitstack vdd pmos_rvt l=20n nfin=1 $ minimum, it only holds the bit
Nsn1 bit lag vss vss nmos_rvt l=20n nfin=1 $ minimum, it only holds the bit
Nsn2 bit bitn vss vss nmos_rvt l=20n nfin=1 $ minimum, it only holds the bit
Nrp1 bitnstack lead vdd vdd pmos_rvt l=20n nfin=1 $ minimum, it only holds the bit
Nrp2 bitn bit bitnstack vdd pmos_rvt l=20n nfin=1 $ minimum, it only holds the bit
Nrn1 bitn lead vss vss nmos_rvt l=20n nfin=1 $ minimum, it only holds the bit
Nrn2 bitn bit vss vss nmos_rvt l=20n nfin=1 $ minimum, it only holds the bit
Cbitstack bitstack vss {0.15f*wscale}
Cbitnstack bitnstack vss {0.15f*wscale}
Cbit bit vss {0.15f*wscale}
Cbitn bitn vss {0.15f*wscale}

* output inverter
Nqp q bitn vdd vdd pmos_rvt l=20n nfin=2 $ one synchroniser input
Nqn q bitn vss vss nmos_rvt l=20n nfin=2 $ one synchroniser input
Cq q vss {0.15f*wscale}

.ends sl_bbs
