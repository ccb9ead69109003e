Canalmixer input match, low-power mode
.param lp_level=1
.include s11.inc
.end
