* bench parameters of the mc tests: the stand-in's output never moves at code 111
.param period=800p settle_periods=8 steady_periods=8 steady_corners=0 missing_code=7
