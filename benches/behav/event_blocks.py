"""Event-driven stand-ins for the ring and the dividers, for the loop bench's settling run (bench only)."""

import numpy as np

# Digital gate and bridge delays default to 1 ns in XSPICE, so every one is set.
TINY = "1e-13"

RING = """\
* Event-driven stand-in for sl_vco at {corner}, band {band}: the fitted band curve sets an oscillator
* at eight times the ring's frequency, and a twisted-ring counter of four flops splits it into the
* eight phases, T/8 apart, p0 first.
.subckt sl_vco vdd vss vctrl band2 band1 band0 nband pband p0 p1 p2 p3 p4 p5 p6 p7
aosc vctrl tick ring_tick
.model ring_tick d_osc(cntl_array=[{volts}] freq_array=[{ticks}] duty_cycle=0.5 init_phase=0
+ rise_delay={tiny} fall_delay={tiny})
astage0 q3b tick null null q0 q0b ring_flop
astage1 q0 tick null null q1 q1b ring_flop
astage2 q1 tick null null q2 q2b ring_flop
astage3 q2 tick null null q3 q3b ring_flop
.model ring_flop d_dff(clk_delay={tiny} set_delay={tiny} reset_delay={tiny} rise_delay={tiny}
+ fall_delay={tiny} ic=0)
aout [{counter}] [{phases}] ring_edges
.model ring_edges dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise={edge} t_fall={edge})
.ends sl_vco
"""

DIVIDERS = """\
* Event-driven stand-ins for sl_div2, sl_div68 and sl_presc at {corner}. Each counts rising clock
* edges once its reset is low, with the clock-to-output delay fitted on the transistor divider.
.subckt sl_div2 vdd vss ck rst q qb
ain [ck rst] [dck drst] div_sense
.model div_sense adc_bridge(in_low={half} in_high={half} rise_delay={tiny} fall_delay={tiny})
aff dqb dck null drst dq dqb div2_flop
.model div2_flop d_dff(clk_delay={tiny} set_delay={tiny} reset_delay={tiny} rise_delay={div2}
+ fall_delay={div2} ic=0)
aout [dq dqb] [q qb] div_edges
.model div_edges dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise={edge} t_fall={edge})
.ends sl_div2

.subckt sl_div68 vdd vss ck nsel rst q
ain [ck rst] [dck drst] div_sense
.model div_sense adc_bridge(in_low={half} in_high={half} rise_delay={tiny} fall_delay={tiny})
ainv drst drun div_not
.model div_not d_inverter(rise_delay={tiny} fall_delay={tiny})
agate [dck drun] dgated div_and
.model div_and d_and(rise_delay={tiny} fall_delay={tiny})
acount dgated dq div68_count
.model div68_count d_fdiv(div_factor={ratio} high_cycles={high} i_count=0 rise_delay={div68}
+ fall_delay={div68})
aout [dq] [q] div_edges
.model div_edges dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise={edge} t_fall={edge})
.ends sl_div68

.subckt sl_presc vdd vss ck q
ain [ck] [dck] presc_sense
.model presc_sense adc_bridge(in_low={half} in_high={half} rise_delay={tiny} fall_delay={tiny})
acount dck dq presc_count
.model presc_count d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay={tiny} fall_delay={tiny})
aout [dq] [q] presc_edges
.model presc_edges dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise={edge} t_fall={edge})
.ends sl_presc
"""


def ring_table(curve, centre, span=0.08, points=17):
    """vctrl points and eight-times ring frequencies of a quadratic band curve around centre."""
    volts = np.linspace(centre - span, centre + span, points)
    freqs = np.polyval(curve, volts)
    if np.any(np.diff(freqs) <= 0) or np.any(freqs <= 0):
        raise ValueError("the fitted band curve does not rise over the stand-in's table")
    return volts, 8.0 * freqs


COUNTER = ["q0", "q1", "q2", "q3", "q0b", "q1b", "q2b", "q3b"]


def ring_text(corner, band, vdd, curve, centre, edge, phases=range(8)):
    """Only the listed phases get an output bridge, because every bridge edge is a breakpoint."""
    volts, ticks = ring_table(curve, centre)
    phases = sorted(set(phases))
    return RING.format(corner=corner, band=band, vdd=f"{vdd:.4f}", half=f"{vdd / 2:.4f}",
                       counter=" ".join(COUNTER[k] for k in phases),
                       phases=" ".join(f"p{k}" for k in phases),
                       edge=f"{edge:.3e}", tiny=TINY,
                       volts=" ".join(f"{v:.5f}" for v in volts),
                       ticks=" ".join(f"{f:.6e}" for f in ticks))


def divider_text(corner, vdd, ratio, div2_delay, div68_delay, edge):
    """ratio is the 6/8 counter's own division (8 for N = 16, 6 for N = 12)."""
    if ratio not in (6, 8):
        raise ValueError(f"the 6/8 counter divides by 6 or 8, not {ratio}")
    return DIVIDERS.format(corner=corner, vdd=f"{vdd:.4f}", half=f"{vdd / 2:.4f}", tiny=TINY,
                           ratio=ratio, high=ratio // 2, div2=f"{div2_delay:.3e}",
                           div68=f"{div68_delay:.3e}", edge=f"{edge:.3e}")
