* Clock spine, eight phases of four taps
.subckt sl_spine vdd vss p0 p1 p2 p3 p4 p5 p6 p7 t1_p0 t1_p1 t1_p2 t1_p3 t1_p4 t1_p5 t1_p6 t1_p7
+ t2_p0 t2_p1 t2_p2 t2_p3 t2_p4 t2_p5 t2_p6 t2_p7 t3_p0 t3_p1 t3_p2 t3_p3 t3_p4 t3_p5 t3_p6 t3_p7
+ t4_p0 t4_p1 t4_p2 t4_p3 t4_p4 t4_p5 t4_p6 t4_p7

* Every phase is the same trunk of four segments, each a fan-out-4 taper. The eight-fin input
* inverter drives a 32-fin driver (3.5 fF), and the driver carries the wire segment, the lane load
* and the next segment's input (about 6 fF with its own drain). Every tap is in phase with the ring,
* and the far end comes last.

* Each lane load drives its own next stage, taken as four times its 0.43 fF input (1.7 fF). A lane
* output left on its 0.15 fF wire alone jumps rail to rail inside one time step of the loop deck and
* costs Newton iterations at every edge.

* phase 0
Na1_0p s1_p0 p0 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na1_0n s1_p0 p0 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb1_0p t1_p0 s1_p0 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb1_0n t1_p0 s1_p0 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl1_0p lane1_p0 t1_p0 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl1_0n lane1_p0 t1_p0 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs1_0 s1_p0 vss {0.15f*wscale}
Cw1_0 t1_p0 vss {4f*wscale}
Cl1_0 lane1_p0 vss {0.15f*wscale}
Cn1_0 lane1_p0 vss {1.7f*cscale}
Na2_0p s2_p0 t1_p0 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na2_0n s2_p0 t1_p0 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb2_0p t2_p0 s2_p0 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb2_0n t2_p0 s2_p0 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl2_0p lane2_p0 t2_p0 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl2_0n lane2_p0 t2_p0 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs2_0 s2_p0 vss {0.15f*wscale}
Cw2_0 t2_p0 vss {4f*wscale}
Cl2_0 lane2_p0 vss {0.15f*wscale}
Cn2_0 lane2_p0 vss {1.7f*cscale}
Na3_0p s3_p0 t2_p0 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na3_0n s3_p0 t2_p0 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb3_0p t3_p0 s3_p0 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb3_0n t3_p0 s3_p0 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl3_0p lane3_p0 t3_p0 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl3_0n lane3_p0 t3_p0 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs3_0 s3_p0 vss {0.15f*wscale}
Cw3_0 t3_p0 vss {4f*wscale}
Cl3_0 lane3_p0 vss {0.15f*wscale}
Cn3_0 lane3_p0 vss {1.7f*cscale}
Na4_0p s4_p0 t3_p0 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na4_0n s4_p0 t3_p0 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb4_0p t4_p0 s4_p0 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb4_0n t4_p0 s4_p0 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl4_0p lane4_p0 t4_p0 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl4_0n lane4_p0 t4_p0 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs4_0 s4_p0 vss {0.15f*wscale}
Cw4_0 t4_p0 vss {4f*wscale}
Cl4_0 lane4_p0 vss {0.15f*wscale}
Cn4_0 lane4_p0 vss {1.7f*cscale}

* phase 1
Na1_1p s1_p1 p1 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na1_1n s1_p1 p1 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb1_1p t1_p1 s1_p1 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb1_1n t1_p1 s1_p1 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl1_1p lane1_p1 t1_p1 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl1_1n lane1_p1 t1_p1 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs1_1 s1_p1 vss {0.15f*wscale}
Cw1_1 t1_p1 vss {4f*wscale}
Cl1_1 lane1_p1 vss {0.15f*wscale}
Cn1_1 lane1_p1 vss {1.7f*cscale}
Na2_1p s2_p1 t1_p1 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na2_1n s2_p1 t1_p1 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb2_1p t2_p1 s2_p1 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb2_1n t2_p1 s2_p1 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl2_1p lane2_p1 t2_p1 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl2_1n lane2_p1 t2_p1 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs2_1 s2_p1 vss {0.15f*wscale}
Cw2_1 t2_p1 vss {4f*wscale}
Cl2_1 lane2_p1 vss {0.15f*wscale}
Cn2_1 lane2_p1 vss {1.7f*cscale}
Na3_1p s3_p1 t2_p1 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na3_1n s3_p1 t2_p1 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb3_1p t3_p1 s3_p1 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb3_1n t3_p1 s3_p1 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl3_1p lane3_p1 t3_p1 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl3_1n lane3_p1 t3_p1 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs3_1 s3_p1 vss {0.15f*wscale}
Cw3_1 t3_p1 vss {4f*wscale}
Cl3_1 lane3_p1 vss {0.15f*wscale}
Cn3_1 lane3_p1 vss {1.7f*cscale}
Na4_1p s4_p1 t3_p1 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na4_1n s4_p1 t3_p1 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb4_1p t4_p1 s4_p1 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb4_1n t4_p1 s4_p1 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl4_1p lane4_p1 t4_p1 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl4_1n lane4_p1 t4_p1 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs4_1 s4_p1 vss {0.15f*wscale}
Cw4_1 t4_p1 vss {4f*wscale}
Cl4_1 lane4_p1 vss {0.15f*wscale}
Cn4_1 lane4_p1 vss {1.7f*cscale}

* phase 2
Na1_2p s1_p2 p2 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na1_2n s1_p2 p2 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb1_2p t1_p2 s1_p2 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb1_2n t1_p2 s1_p2 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl1_2p lane1_p2 t1_p2 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl1_2n lane1_p2 t1_p2 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs1_2 s1_p2 vss {0.15f*wscale}
Cw1_2 t1_p2 vss {4f*wscale}
Cl1_2 lane1_p2 vss {0.15f*wscale}
Cn1_2 lane1_p2 vss {1.7f*cscale}
Na2_2p s2_p2 t1_p2 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na2_2n s2_p2 t1_p2 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb2_2p t2_p2 s2_p2 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb2_2n t2_p2 s2_p2 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl2_2p lane2_p2 t2_p2 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl2_2n lane2_p2 t2_p2 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs2_2 s2_p2 vss {0.15f*wscale}
Cw2_2 t2_p2 vss {4f*wscale}
Cl2_2 lane2_p2 vss {0.15f*wscale}
Cn2_2 lane2_p2 vss {1.7f*cscale}
Na3_2p s3_p2 t2_p2 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na3_2n s3_p2 t2_p2 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb3_2p t3_p2 s3_p2 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb3_2n t3_p2 s3_p2 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl3_2p lane3_p2 t3_p2 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl3_2n lane3_p2 t3_p2 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs3_2 s3_p2 vss {0.15f*wscale}
Cw3_2 t3_p2 vss {4f*wscale}
Cl3_2 lane3_p2 vss {0.15f*wscale}
Cn3_2 lane3_p2 vss {1.7f*cscale}
Na4_2p s4_p2 t3_p2 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na4_2n s4_p2 t3_p2 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb4_2p t4_p2 s4_p2 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb4_2n t4_p2 s4_p2 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl4_2p lane4_p2 t4_p2 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl4_2n lane4_p2 t4_p2 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs4_2 s4_p2 vss {0.15f*wscale}
Cw4_2 t4_p2 vss {4f*wscale}
Cl4_2 lane4_p2 vss {0.15f*wscale}
Cn4_2 lane4_p2 vss {1.7f*cscale}

* phase 3
Na1_3p s1_p3 p3 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na1_3n s1_p3 p3 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb1_3p t1_p3 s1_p3 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb1_3n t1_p3 s1_p3 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl1_3p lane1_p3 t1_p3 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl1_3n lane1_p3 t1_p3 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs1_3 s1_p3 vss {0.15f*wscale}
Cw1_3 t1_p3 vss {4f*wscale}
Cl1_3 lane1_p3 vss {0.15f*wscale}
Cn1_3 lane1_p3 vss {1.7f*cscale}
Na2_3p s2_p3 t1_p3 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na2_3n s2_p3 t1_p3 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb2_3p t2_p3 s2_p3 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb2_3n t2_p3 s2_p3 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl2_3p lane2_p3 t2_p3 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl2_3n lane2_p3 t2_p3 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs2_3 s2_p3 vss {0.15f*wscale}
Cw2_3 t2_p3 vss {4f*wscale}
Cl2_3 lane2_p3 vss {0.15f*wscale}
Cn2_3 lane2_p3 vss {1.7f*cscale}
Na3_3p s3_p3 t2_p3 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na3_3n s3_p3 t2_p3 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb3_3p t3_p3 s3_p3 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb3_3n t3_p3 s3_p3 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl3_3p lane3_p3 t3_p3 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl3_3n lane3_p3 t3_p3 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs3_3 s3_p3 vss {0.15f*wscale}
Cw3_3 t3_p3 vss {4f*wscale}
Cl3_3 lane3_p3 vss {0.15f*wscale}
Cn3_3 lane3_p3 vss {1.7f*cscale}
Na4_3p s4_p3 t3_p3 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na4_3n s4_p3 t3_p3 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb4_3p t4_p3 s4_p3 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb4_3n t4_p3 s4_p3 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl4_3p lane4_p3 t4_p3 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl4_3n lane4_p3 t4_p3 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs4_3 s4_p3 vss {0.15f*wscale}
Cw4_3 t4_p3 vss {4f*wscale}
Cl4_3 lane4_p3 vss {0.15f*wscale}
Cn4_3 lane4_p3 vss {1.7f*cscale}

* phase 4
Na1_4p s1_p4 p4 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na1_4n s1_p4 p4 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb1_4p t1_p4 s1_p4 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb1_4n t1_p4 s1_p4 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl1_4p lane1_p4 t1_p4 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl1_4n lane1_p4 t1_p4 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs1_4 s1_p4 vss {0.15f*wscale}
Cw1_4 t1_p4 vss {4f*wscale}
Cl1_4 lane1_p4 vss {0.15f*wscale}
Cn1_4 lane1_p4 vss {1.7f*cscale}
Na2_4p s2_p4 t1_p4 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na2_4n s2_p4 t1_p4 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb2_4p t2_p4 s2_p4 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb2_4n t2_p4 s2_p4 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl2_4p lane2_p4 t2_p4 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl2_4n lane2_p4 t2_p4 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs2_4 s2_p4 vss {0.15f*wscale}
Cw2_4 t2_p4 vss {4f*wscale}
Cl2_4 lane2_p4 vss {0.15f*wscale}
Cn2_4 lane2_p4 vss {1.7f*cscale}
Na3_4p s3_p4 t2_p4 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na3_4n s3_p4 t2_p4 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb3_4p t3_p4 s3_p4 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb3_4n t3_p4 s3_p4 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl3_4p lane3_p4 t3_p4 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl3_4n lane3_p4 t3_p4 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs3_4 s3_p4 vss {0.15f*wscale}
Cw3_4 t3_p4 vss {4f*wscale}
Cl3_4 lane3_p4 vss {0.15f*wscale}
Cn3_4 lane3_p4 vss {1.7f*cscale}
Na4_4p s4_p4 t3_p4 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na4_4n s4_p4 t3_p4 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb4_4p t4_p4 s4_p4 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb4_4n t4_p4 s4_p4 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl4_4p lane4_p4 t4_p4 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl4_4n lane4_p4 t4_p4 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs4_4 s4_p4 vss {0.15f*wscale}
Cw4_4 t4_p4 vss {4f*wscale}
Cl4_4 lane4_p4 vss {0.15f*wscale}
Cn4_4 lane4_p4 vss {1.7f*cscale}

* phase 5
Na1_5p s1_p5 p5 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na1_5n s1_p5 p5 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb1_5p t1_p5 s1_p5 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb1_5n t1_p5 s1_p5 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl1_5p lane1_p5 t1_p5 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl1_5n lane1_p5 t1_p5 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs1_5 s1_p5 vss {0.15f*wscale}
Cw1_5 t1_p5 vss {4f*wscale}
Cl1_5 lane1_p5 vss {0.15f*wscale}
Cn1_5 lane1_p5 vss {1.7f*cscale}
Na2_5p s2_p5 t1_p5 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na2_5n s2_p5 t1_p5 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb2_5p t2_p5 s2_p5 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb2_5n t2_p5 s2_p5 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl2_5p lane2_p5 t2_p5 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl2_5n lane2_p5 t2_p5 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs2_5 s2_p5 vss {0.15f*wscale}
Cw2_5 t2_p5 vss {4f*wscale}
Cl2_5 lane2_p5 vss {0.15f*wscale}
Cn2_5 lane2_p5 vss {1.7f*cscale}
Na3_5p s3_p5 t2_p5 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na3_5n s3_p5 t2_p5 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb3_5p t3_p5 s3_p5 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb3_5n t3_p5 s3_p5 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl3_5p lane3_p5 t3_p5 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl3_5n lane3_p5 t3_p5 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs3_5 s3_p5 vss {0.15f*wscale}
Cw3_5 t3_p5 vss {4f*wscale}
Cl3_5 lane3_p5 vss {0.15f*wscale}
Cn3_5 lane3_p5 vss {1.7f*cscale}
Na4_5p s4_p5 t3_p5 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na4_5n s4_p5 t3_p5 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb4_5p t4_p5 s4_p5 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb4_5n t4_p5 s4_p5 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl4_5p lane4_p5 t4_p5 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl4_5n lane4_p5 t4_p5 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs4_5 s4_p5 vss {0.15f*wscale}
Cw4_5 t4_p5 vss {4f*wscale}
Cl4_5 lane4_p5 vss {0.15f*wscale}
Cn4_5 lane4_p5 vss {1.7f*cscale}

* phase 6
Na1_6p s1_p6 p6 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na1_6n s1_p6 p6 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb1_6p t1_p6 s1_p6 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb1_6n t1_p6 s1_p6 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl1_6p lane1_p6 t1_p6 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl1_6n lane1_p6 t1_p6 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs1_6 s1_p6 vss {0.15f*wscale}
Cw1_6 t1_p6 vss {4f*wscale}
Cl1_6 lane1_p6 vss {0.15f*wscale}
Cn1_6 lane1_p6 vss {1.7f*cscale}
Na2_6p s2_p6 t1_p6 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na2_6n s2_p6 t1_p6 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb2_6p t2_p6 s2_p6 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb2_6n t2_p6 s2_p6 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl2_6p lane2_p6 t2_p6 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl2_6n lane2_p6 t2_p6 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs2_6 s2_p6 vss {0.15f*wscale}
Cw2_6 t2_p6 vss {4f*wscale}
Cl2_6 lane2_p6 vss {0.15f*wscale}
Cn2_6 lane2_p6 vss {1.7f*cscale}
Na3_6p s3_p6 t2_p6 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na3_6n s3_p6 t2_p6 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb3_6p t3_p6 s3_p6 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb3_6n t3_p6 s3_p6 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl3_6p lane3_p6 t3_p6 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl3_6n lane3_p6 t3_p6 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs3_6 s3_p6 vss {0.15f*wscale}
Cw3_6 t3_p6 vss {4f*wscale}
Cl3_6 lane3_p6 vss {0.15f*wscale}
Cn3_6 lane3_p6 vss {1.7f*cscale}
Na4_6p s4_p6 t3_p6 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na4_6n s4_p6 t3_p6 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb4_6p t4_p6 s4_p6 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb4_6n t4_p6 s4_p6 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl4_6p lane4_p6 t4_p6 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl4_6n lane4_p6 t4_p6 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs4_6 s4_p6 vss {0.15f*wscale}
Cw4_6 t4_p6 vss {4f*wscale}
Cl4_6 lane4_p6 vss {0.15f*wscale}
Cn4_6 lane4_p6 vss {1.7f*cscale}

* phase 7
Na1_7p s1_p7 p7 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na1_7n s1_p7 p7 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb1_7p t1_p7 s1_p7 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb1_7n t1_p7 s1_p7 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl1_7p lane1_p7 t1_p7 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl1_7n lane1_p7 t1_p7 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs1_7 s1_p7 vss {0.15f*wscale}
Cw1_7 t1_p7 vss {4f*wscale}
Cl1_7 lane1_p7 vss {0.15f*wscale}
Cn1_7 lane1_p7 vss {1.7f*cscale}
Na2_7p s2_p7 t1_p7 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na2_7n s2_p7 t1_p7 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb2_7p t2_p7 s2_p7 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb2_7n t2_p7 s2_p7 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl2_7p lane2_p7 t2_p7 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl2_7n lane2_p7 t2_p7 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs2_7 s2_p7 vss {0.15f*wscale}
Cw2_7 t2_p7 vss {4f*wscale}
Cl2_7 lane2_p7 vss {0.15f*wscale}
Cn2_7 lane2_p7 vss {1.7f*cscale}
Na3_7p s3_p7 t2_p7 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na3_7n s3_p7 t2_p7 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb3_7p t3_p7 s3_p7 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb3_7n t3_p7 s3_p7 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl3_7p lane3_p7 t3_p7 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl3_7n lane3_p7 t3_p7 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs3_7 s3_p7 vss {0.15f*wscale}
Cw3_7 t3_p7 vss {4f*wscale}
Cl3_7 lane3_p7 vss {0.15f*wscale}
Cn3_7 lane3_p7 vss {1.7f*cscale}
Na4_7p s4_p7 t3_p7 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Na4_7n s4_p7 t3_p7 vss vss nmos_rvt l=20n nfin=8 $ eight fins keep its threshold offset a small share of the phase spacing
Nb4_7p t4_p7 s4_p7 vdd vdd pmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nb4_7n t4_p7 s4_p7 vss vss nmos_rvt l=20n nfin=32 $ four times the input inverter's fins (fan-out 4), drives the wire segment and its tap
Nl4_7p lane4_p7 t4_p7 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl4_7n lane4_p7 t4_p7 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs4_7 s4_p7 vss {0.15f*wscale}
Cw4_7 t4_p7 vss {4f*wscale}
Cl4_7 lane4_p7 vss {0.15f*wscale}
Cn4_7 lane4_p7 vss {1.7f*cscale}

.ends sl_spine
