* Self-starting divide-by-6/8 counter of four TSPC flops
.subckt sl_div68 vdd vss ck nsel rst q

* Each flop stores its first-stage value: x1 = aoi22(nsel, x4, nselb, x3), x2 = not x1,
* x3 = aoi21(x2, q, x3b), x4 = x3, with q = not x1. The aoi21 on x3 removes the unused
* states of the Johnson loop, so any start state joins the cycle within five clocks.
* Reset holds x1 low and x2, x3, x4 high, a state of both cycles.

* nsel complement
Nsp nselb nsel vdd vdd pmos_rvt l=20n nfin=1 $ static select, minimum size
Nsn nselb nsel vss vss nmos_rvt l=20n nfin=1 $ static select, minimum size

* flop 1 first stage, aoi22 selecting x4 (divide by 8) or x3 (divide by 6)
* In every first stage the clocked pmos sits next to the output node, so the charge of the
* stack's inner nodes can't reach a held output while the clock is high.
Np11 a1 ck m11 vdd pmos_lvt l=20n nfin=2 $ four series pull-up devices settle in half a 2 GHz cycle
Np12 m12 rst vdd vdd pmos_lvt l=20n nfin=2 $ four series pull-up devices settle in half a 2 GHz cycle
Np13 m13 nsel m12 vdd pmos_lvt l=20n nfin=2 $ four series pull-up devices settle in half a 2 GHz cycle
Np14 m13 x4 m12 vdd pmos_lvt l=20n nfin=2 $ four series pull-up devices settle in half a 2 GHz cycle
Np15 m11 nselb m13 vdd pmos_lvt l=20n nfin=2 $ four series pull-up devices settle in half a 2 GHz cycle
Np16 m11 x3 m13 vdd pmos_lvt l=20n nfin=2 $ four series pull-up devices settle in half a 2 GHz cycle
Nn11 a1 nsel m14 vss nmos_lvt l=20n nfin=1 $ pull-down pairs, minimum size
Nn12 m14 x4 vss vss nmos_lvt l=20n nfin=1 $ pull-down pairs, minimum size
Nn13 a1 nselb m15 vss nmos_lvt l=20n nfin=1 $ pull-down pairs, minimum size
Nn14 m15 x3 vss vss nmos_lvt l=20n nfin=1 $ pull-down pairs, minimum size
Nn15 a1 rst vss vss nmos_rvt l=20n nfin=1 $ static reset hold, speed not needed

* flop 1 second and third stages, output edge
Np17 b1 ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a cycle
Nn16 b1 a1 m16 vss nmos_lvt l=20n nfin=2 $ fast evaluation sets the rising edge of x1
Nn17 m16 ck vss vss nmos_lvt l=20n nfin=2 $ fast evaluation sets the rising edge of x1
Np18 x1 b1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the output inverter and two first stages
Nn18 x1 b1 m17 vss nmos_lvt l=20n nfin=2 $ series pair matches the pull-up
Nn19 m17 ck vss vss nmos_lvt l=20n nfin=2 $ series pair matches the pull-up
Nn1a x1 rst vss vss nmos_rvt l=20n nfin=1 $ static reset hold, speed not needed

* flop 2, x2 = not x1
Np21 m21 x1 vdd vdd pmos_lvt l=20n nfin=1 $ settles in half a cycle, minimum size
Np22 a2 ck m21 vdd pmos_lvt l=20n nfin=1 $ settles in half a cycle, minimum size
Nn21 a2 x1 vss vss nmos_lvt l=20n nfin=1 $ settles in half a cycle, minimum size
Np23 m22 rst vdd vdd pmos_lvt l=20n nfin=1 $ precharge in series with reset, half a cycle
Np24 b2 ck m22 vdd pmos_lvt l=20n nfin=1 $ precharge in series with reset, half a cycle
Nn22 b2 a2 m23 vss nmos_lvt l=20n nfin=1 $ evaluation, no output load beyond two gates
Nn23 m23 ck vss vss nmos_lvt l=20n nfin=1 $ evaluation, no output load beyond two gates
Nn24 b2 rst vss vss nmos_rvt l=20n nfin=1 $ static reset hold, speed not needed
Np25 x2 b2 vdd vdd pmos_lvt l=20n nfin=1 $ drives two gates of flop 3
Nn25 x2 b2 m24 vss nmos_lvt l=20n nfin=1 $ drives two gates of flop 3
Nn26 m24 ck vss vss nmos_lvt l=20n nfin=1 $ drives two gates of flop 3

* flop 3, x3 = aoi21(x2, x1b, x3b)
Np31 a3 ck m31 vdd pmos_lvt l=20n nfin=2 $ three series pull-up devices settle in half a cycle
Np32 m32 x2 vdd vdd pmos_lvt l=20n nfin=2 $ three series pull-up devices settle in half a cycle
Np33 m31 q m32 vdd pmos_lvt l=20n nfin=2 $ three series pull-up devices settle in half a cycle
Np34 m31 x3b m32 vdd pmos_lvt l=20n nfin=2 $ three series pull-up devices settle in half a cycle
Nn31 a3 x2 vss vss nmos_lvt l=20n nfin=1 $ pull-down, minimum size
Nn32 a3 q m33 vss nmos_lvt l=20n nfin=1 $ pull-down, minimum size
Nn33 m33 x3b vss vss nmos_lvt l=20n nfin=1 $ pull-down, minimum size
Np35 m34 rst vdd vdd pmos_lvt l=20n nfin=1 $ precharge in series with reset, half a cycle
Np36 b3 ck m34 vdd pmos_lvt l=20n nfin=1 $ precharge in series with reset, half a cycle
Nn34 b3 a3 m35 vss nmos_lvt l=20n nfin=1 $ evaluation, light output load
Nn35 m35 ck vss vss nmos_lvt l=20n nfin=1 $ evaluation, light output load
Nn36 b3 rst vss vss nmos_rvt l=20n nfin=1 $ static reset hold, speed not needed
Np37 x3 b3 vdd vdd pmos_lvt l=20n nfin=1 $ drives three gates
Nn37 x3 b3 m36 vss nmos_lvt l=20n nfin=1 $ drives three gates
Nn38 m36 ck vss vss nmos_lvt l=20n nfin=1 $ drives three gates

* x3 complement
Np39 x3b x3 vdd vdd pmos_rvt l=20n nfin=1 $ drives two gates, minimum size
Nn39 x3b x3 vss vss nmos_rvt l=20n nfin=1 $ drives two gates, minimum size

* flop 4, x4 = x3
Np41 m41 x3b vdd vdd pmos_lvt l=20n nfin=1 $ settles in half a cycle, minimum size
Np42 a4 ck m41 vdd pmos_lvt l=20n nfin=1 $ settles in half a cycle, minimum size
Nn41 a4 x3b vss vss nmos_lvt l=20n nfin=1 $ settles in half a cycle, minimum size
Np43 m42 rst vdd vdd pmos_lvt l=20n nfin=1 $ precharge in series with reset, half a cycle
Np44 b4 ck m42 vdd pmos_lvt l=20n nfin=1 $ precharge in series with reset, half a cycle
Nn42 b4 a4 m43 vss nmos_lvt l=20n nfin=1 $ evaluation, light output load
Nn43 m43 ck vss vss nmos_lvt l=20n nfin=1 $ evaluation, light output load
Nn44 b4 rst vss vss nmos_rvt l=20n nfin=1 $ static reset hold, speed not needed
Np45 x4 b4 vdd vdd pmos_lvt l=20n nfin=1 $ drives two gates
Nn45 x4 b4 m44 vss nmos_lvt l=20n nfin=1 $ drives two gates
Nn46 m44 ck vss vss nmos_lvt l=20n nfin=1 $ drives two gates

* output, also the x1 complement for flop 3
Npq q x1 vdd vdd pmos_lvt l=20n nfin=3 $ one flop data pin, wire and two gates with a sharp edge
Nnq q x1 vss vss nmos_lvt l=20n nfin=2 $ one flop data pin, wire and two gates with a sharp edge

* wire loads
Cns nselb vss {0.15f*wscale}
Ca1 a1 vss {0.15f*wscale}
Cb1 b1 vss {0.15f*wscale}
Cx1 x1 vss {0.15f*wscale}
Ca2 a2 vss {0.15f*wscale}
Cb2 b2 vss {0.15f*wscale}
Cx2 x2 vss {0.15f*wscale}
Ca3 a3 vss {0.15f*wscale}
Cb3 b3 vss {0.15f*wscale}
Cx3 x3 vss {0.15f*wscale}
Cx3b x3b vss {0.15f*wscale}
Ca4 a4 vss {0.15f*wscale}
Cb4 b4 vss {0.15f*wscale}
Cx4 x4 vss {0.15f*wscale}
Cq q vss {0.15f*wscale}

* Stack nodes carry an estimate of their shared diffusion. Without any load the isolated
* nodes of off stacks hold almost no charge and trap integration stalls on them.
Cm11 m11 vss {0.05f*wscale}
Cm12 m12 vss {0.05f*wscale}
Cm13 m13 vss {0.05f*wscale}
Cm14 m14 vss {0.05f*wscale}
Cm15 m15 vss {0.05f*wscale}
Cm16 m16 vss {0.05f*wscale}
Cm17 m17 vss {0.05f*wscale}
Cm21 m21 vss {0.05f*wscale}
Cm22 m22 vss {0.05f*wscale}
Cm23 m23 vss {0.05f*wscale}
Cm24 m24 vss {0.05f*wscale}
Cm31 m31 vss {0.05f*wscale}
Cm32 m32 vss {0.05f*wscale}
Cm33 m33 vss {0.05f*wscale}
Cm34 m34 vss {0.05f*wscale}
Cm35 m35 vss {0.05f*wscale}
Cm36 m36 vss {0.05f*wscale}
Cm41 m41 vss {0.05f*wscale}
Cm42 m42 vss {0.05f*wscale}
Cm43 m43 vss {0.05f*wscale}
Cm44 m44 vss {0.05f*wscale}

.ends sl_div68
