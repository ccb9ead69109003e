Canalmixer conversion gain, low-power mode
.param lp_level=1
.include conversion.inc
.end
