* stand-in for sl_bias, its band-leg loads and the pump: first-order legs that follow en
.param nband_tau = 30n pband_tau = 20n
bnraw nraw 0 v = 0.44*v(en)/{vdd}
rnband nraw nband 1k
cnband nband 0 {nband_tau/1k}
bpraw praw 0 v = {vdd}-0.48*v(en)/{vdd}
rpband praw pband 1k
cpband pband 0 {pband_tau/1k}
bnbias nbias 0 v = 0.30*v(en)/{vdd}
bpbias pbias 0 v = {vdd}-0.32*v(en)/{vdd}
bvlo vlo 0 v = 0.20*v(en)/{vdd}
bvhi vhi 0 v = 0.40*v(en)/{vdd}
bvtop vtop 0 v = 0.52*v(en)/{vdd}
rload vdd 0 10k
rpump vddp 0 100k
