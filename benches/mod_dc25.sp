mod_dc25 whole modulator at +25% of full scale
.param share=0.25
.include modulator_run.inc
.end
