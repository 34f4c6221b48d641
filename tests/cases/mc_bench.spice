* bench parameters of the mc tests, with tests/cases/phase_standin.spice
.param period=800p settle_periods=8 steady_periods=8 steady_corners=0
