# Spacing bench's search fit on the widened ring

The clean-clone sign-off of commit 99267c4 failed the spacing bench: its nominal run at ss ran at
4.1385 GHz in band 5 at 0.3604 V, 3.5 % above 4.0 GHz, and the bench allows 2 % for the nominal run.
The bench found that vctrl from a quadratic through three short runs at 0.20, 0.40 and 0.60 of the
supply. After the fine legs were widened to 62 and 124 fins, the ring's curve is flat below about
0.2 V and steep near 0.35 V, and a quadratic through those points misses it by several percent.

The search now takes 0.30, 0.45 and 0.60 of the supply, starts in the band that the calibration rule
picks (band 5 at ss, taken from the loop bench's table), and the nominal run, like a seed's, is run
once more with vctrl moved along the fit when it misses by more than 2 %. In a separate run outside CI
of `signoff sim signoff/scilane.toml spacing --corner ss` (schematic) the nominal run needed that
second run and then ran at 4.0004 GHz at 0.3115 V, and the worst spacing over the 16 seeds was 2.059 ps.
