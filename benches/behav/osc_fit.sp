* Fitted ring oscillator for the settling run (bench only, never part of the IP)
* The frequency follows the band's quadratic fit from the oscillator bench: f0 at vctrl = v0, slope
* kv and curvature k2 are set per corner and band by .param in the deck.
.subckt sl_vco vdd vss vctrl band2 band1 band0 nband pband p0 p1 p2 p3 p4 p5 p6 p7
* Phase in kilocycles, so the node stays near a volt. The integrator is held at zero in the operating
* point, where the capacitor is open.
bphase 0 phase i = 1e-3 * (fit_f0 + fit_kv*(v(vctrl)-fit_v0) + fit_k2*(v(vctrl)-fit_v0)**2) * (time > 0)
cphase phase 0 1
rphase phase 0 1e12
bp0 p0 vss v = v(vdd,vss)/2*(1+tanh(2*sin(2*pi*(1e3*v(phase)))))
bp1 p1 vss v = v(vdd,vss)/2*(1+tanh(2*sin(2*pi*(1e3*v(phase)-0.125))))
bp2 p2 vss v = v(vdd,vss)/2*(1+tanh(2*sin(2*pi*(1e3*v(phase)-0.250))))
bp3 p3 vss v = v(vdd,vss)/2*(1+tanh(2*sin(2*pi*(1e3*v(phase)-0.375))))
bp4 p4 vss v = v(vdd,vss)/2*(1+tanh(2*sin(2*pi*(1e3*v(phase)-0.500))))
bp5 p5 vss v = v(vdd,vss)/2*(1+tanh(2*sin(2*pi*(1e3*v(phase)-0.625))))
bp6 p6 vss v = v(vdd,vss)/2*(1+tanh(2*sin(2*pi*(1e3*v(phase)-0.750))))
bp7 p7 vss v = v(vdd,vss)/2*(1+tanh(2*sin(2*pi*(1e3*v(phase)-0.875))))
.ends sl_vco
