Canalmixer conversion gain, high-linearity mode
.param lp_level=0
.include conversion.inc
.end
