Canalmixer input match, high-linearity mode
.param lp_level=0
.include s11.inc
.end
