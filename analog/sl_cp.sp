* Charge pump with a code-set reference and steered low-voltage cascode outputs

.subckt sl_cp vdd vss up upb dn dnb nbias pbias icp5 icp4 icp3 icp2 icp1 icp0 out

* code DAC, one fin per LSB at the nbias density
Nd0 d0 nbias vss vss nmos_lvt l=40n nfin=1 $ LSB
Nd1 d1 nbias vss vss nmos_lvt l=40n nfin=2 $ binary weight
Nd2 d2 nbias vss vss nmos_lvt l=40n nfin=4 $ binary weight
Nd3 d3 nbias vss vss nmos_lvt l=40n nfin=8 $ binary weight
Nd4 d4 nbias vss vss nmos_lvt l=40n nfin=16 $ binary weight
Nd5 d5 nbias vss vss nmos_lvt l=40n nfin=32 $ binary weight
Nk0 pg icp0 d0 vss nmos_lvt l=20n nfin=1 $ static code switch
Nk1 pg icp1 d1 vss nmos_lvt l=20n nfin=1 $ static code switch
Nk2 pg icp2 d2 vss nmos_lvt l=20n nfin=1 $ static code switch
Nk3 pg icp3 d3 vss nmos_lvt l=20n nfin=2 $ static code switch, under 5 mV drop
Nk4 pg icp4 d4 vss nmos_lvt l=20n nfin=4 $ static code switch, under 5 mV drop
Nk5 pg icp5 d5 vss nmos_lvt l=20n nfin=8 $ static code switch, under 5 mV drop

* pmos reference; the lower device sits in triode under the upper one
Npr1 px pg vdd vdd pmos_slvt l=40n nfin=34 $ output ratio 128/34 gives 2.5 uA a code step
Npr2 pg pg px vdd pmos_slvt l=20n nfin=68 $ twice the lower device
Npl1 lx pg vdd vdd pmos_slvt l=40n nfin=34 $ copy of the reference for the nmos side
Npl2 ng pg lx vdd pmos_slvt l=20n nfin=68 $ copy of the reference for the nmos side

* nmos reference
Nnr1 nx ng vss vss nmos_slvt l=40n nfin=17 $ output ratio 64/17 matches the pmos side
Nnr2 ng ng nx vss nmos_slvt l=20n nfin=34 $ twice the lower device

* UP and DN output stacks
Npo1 ux pg vdd vdd pmos_slvt l=40n nfin=128 $ low density keeps 0.5 V out in saturation at ss
Npo2 pu pg ux vdd pmos_slvt l=20n nfin=256 $ ratio of the reference stack
Nno1 nx2 ng vss vss nmos_slvt l=40n nfin=62 $ low density keeps 0.2 V out in saturation; 62 rather than 64 centres the mismatch
Nno2 nd ng nx2 vss nmos_slvt l=20n nfin=124 $ ratio of the reference stack

* output and steering switches
Nsu out gu pu vdd pmos_slvt l=20n nfin=32 $ small to limit charge sharing
Nsus dump gus pu vdd pmos_slvt l=20n nfin=32 $ same as Nsu
Nsd out gd nd vss nmos_slvt l=20n nfin=16 $ small to limit charge sharing
Nsds dump gds nd vss nmos_slvt l=20n nfin=16 $ same as Nsd
Cdump dump vss {0.5p*cscale} $ carries the steered current through a switch-over

* dump node follower
* The follower holds the dump node at the output, so a stack's drain node does not move when it is
* steered and shares no charge with the filter. Its input pair works from 0.2 V up to about 0.45 V at ss,
* and above that the follower still holds the node within about 20 mV. A second, nmos-input follower in
* parallel would cover the top better, but with both the transient stalls in ngspice with KLU.
Nft ftail pbias vdd vdd pmos_lvt l=40n nfin=64 $ 40 uA at the bias density; sinks or sources the stacks' difference at any code
Nf1 fmir out ftail vdd pmos_slvt l=40n nfin=96 $ low density keeps the source below vdd at 0.45 V
Nf2 dump dump ftail vdd pmos_slvt l=40n nfin=96 $ matches Nf1
Nf3 fmir fmir vss vss nmos_slvt l=40n nfin=48 $ low density puts the diode voltage near the bottom of the window
Nf4 dump fmir vss vss nmos_slvt l=40n nfin=48 $ matches Nf3

* UP drive through inverters
Niu1 gu up vdd vdd pmos_lvt l=20n nfin=3 $ drive for the switch gate
Niu2 gu up vss vss nmos_lvt l=20n nfin=2 $ drive for the switch gate
Nis1 gus upb vdd vdd pmos_lvt l=20n nfin=3 $ same as the UP drive
Nis2 gus upb vss vss nmos_lvt l=20n nfin=2 $ same as the UP drive

* DN drive through always-on pass gates of equal delay
Ntd1 dn vdd gd vss nmos_lvt l=20n nfin=2 $ sized for the inverter delay
Ntd2 dn vss gd vdd pmos_lvt l=20n nfin=2 $ sized for the inverter delay
Nts1 dnb vdd gds vss nmos_lvt l=20n nfin=2 $ same as the DN drive
Nts2 dnb vss gds vdd pmos_lvt l=20n nfin=2 $ same as the DN drive

* wire loads
Cw1 gu vss {0.15f*wscale}
Cw2 gus vss {0.15f*wscale}
Cw3 gd vss {0.15f*wscale}
Cw4 gds vss {0.15f*wscale}
Cw5 pu vss {0.15f*wscale}
Cw6 nd vss {0.15f*wscale}
Cw7 out vss {0.15f*wscale}

* wire loads of internal nets
Cw_d0 d0 vss {0.15f*wscale}
Cw_d1 d1 vss {0.15f*wscale}
Cw_d2 d2 vss {0.15f*wscale}
Cw_d3 d3 vss {0.15f*wscale}
Cw_d4 d4 vss {0.15f*wscale}
Cw_d5 d5 vss {0.15f*wscale}
Cw_pg pg vss {0.15f*wscale}
Cw_px px vss {0.15f*wscale}
Cw_lx lx vss {0.15f*wscale}
Cw_ng ng vss {0.15f*wscale}
Cw_nx nx vss {0.15f*wscale}
Cw_ux ux vss {0.15f*wscale}
Cw_nx2 nx2 vss {0.15f*wscale}
Cw_dump dump vss {0.15f*wscale}
Cw_ftail ftail vss {0.15f*wscale}
Cw_fmir fmir vss {0.15f*wscale}

.ends
