mod_dcm50 whole modulator at -50% of full scale
.param share=-0.5
.include modulator_run.inc
.end
